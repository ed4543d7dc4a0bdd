# Wetgap design notes

Design failures met while building Wetgap, each with its cause and its fix, and the
study runs behind the sizes. Each figure names the run that made it. Section 2 holds
the first release's notes as they were written then; several of its circuits were
rebuilt in the second release (section 3), whose notes say which.

## 1. Study runs (make study)

- **σ(ΔV_BE) of one npn13G2 unit pair**, 4.5 nA per unit (the current of one Q1/Q2
  unit at tt, 27 C), 50 fixed-seed mismatch samples: σ = 3.93 mV
  (`signoff sim benches/study/study.toml npn_pair --corner tt --samples 50`).
  For K1 : 8·K1 arrays σ(ΔV_BE) = 3.93 mV·√(9/(16·K1)); with K1 = 36 that is
  0.49 mV, 0.91 % of ΔV_BE = 53.8 mV, about 0.5 % of VREF at a PTAT share of 0.55:
  the plan's K1 = 36 stays (Q1 36 units, Q2 288, balance 252).
- **Collector–substrate leakage of one npn13G2 unit at 125 C**, C = B = E at 0.33 V:
  85 pA (`signoff sim benches/study/study.toml npn_leak --corner tt --at temp=125`;
  ff_hot gives the same). 288 units leak 24.5 nA from each of X and YB, about 12 %
  of the 0.2 µA bipolar current at 125 C: the 7·K1 balance units at X (DR2) are needed.
- **Core with ideal amplifiers** (logistic VCVS for op1 and op2, tt): with R1 = 1500 µm
  of rppd (the first estimate, 8·V_T·ln8 over 1.65 µA) VREF rose 45 mV from -40 to
  125 C (447 ppm/C); a sweep of R1's length (1800, 2000, 2200 µm) put zero slope at
  1930 µm, and RF = 1311 µm then gives 601.9 mV; box TC 21.7 ppm/C with ideal amps.

## 2. Design failures of the first release

The failures below were met while bringing the whole circuit up at tt (release 1). The
runs were transients of the whole circuit from the 10 us supply ramp with the trim
held at code 32 (a scratch deck of the tran bench's circuit without the SAR), and
standalone op1/op2 decks; each note says what was seen there.

1. **Start-up held by its own sense mirror during the ramp.** SN followed about 0.6 of
   VDD while the supply rose, so START never fired. Cause: the sense diode's node (CS)
   started at 0 V and turned the 1:8 mirror fully on; the always-on sink was too weak at
   low VDD. Fix: MOS capacitors hold CS at VDD and SN at VSS during the ramp; the sink
   was made stronger (two 0.15u/100u devices in series).
2. **A stable wrong operating point with SG near 0.84 V** (Newton and the transient
   both found it: VREF 1.14 V). Cause: op1's tail copied SG and op2's tail copied PG
   with no limit, so with PG low and SG high both tails ran at tens of uA, the loads
   rose to the pairs' sources and both amplifiers lost their gain. Fix: tail limiters
   (later op1's tail moved to the bipolar sense, see 7).
3. **Gate tunnelling current on PG.** The core's PMOS gates (4 x 8192 um2 in the plan)
   drew 36 nA into PG at tt (25 to 56 nA over -40..125 C at the working V_SG), which
   op1 must sink: an input offset of a millivolt that drifts with temperature (x12 at
   VREF). Fix: the core's PMOS at 2048 um2 (L = 32 um), 9 nA; a leak replica on op1's
   PMOS mirror node was tried and dropped (see 8).
4. **op1 systematic offset of 10 mV.** Cause: the second-stage copies used unequal
   device widths (w = 1 um against 2 um) and their cascodes sat at different V_DS: in
   weak inversion the process's NMOS output conductance is high. Fix: all second-stage
   NMOS are one unit device (w=1u l=20u, cascodes w=1.25u l=1u); offset now 0.3 mV.
5. **op2 systematic offset of 0.5 to 1.2 mV** (x7 at VREF: VREF 0.545 V). Cause: DD sat
   0.07 to 0.16 V above SG, and the NMOS output conductance makes that an offset.
   Fix: MN23/MN24 at MN5's current density, so DD tracks SG.
6. **The two loops settle through a slow mode.** With op2 holding W at X, op1 controls
   the bipolar current only through 1/8 of a change of I_P (the subtraction), so the
   product of the loops' gains carries a factor R2/8: the slow eigenvalue is about
   0.16 to 0.24 of op1's own loop constant (op2 on X or on Y). With the plan's sizes
   (C_PG about 330 pF, MP f_T about 50 kHz) it was near 80 us. Fixes tried: MP at
   L = 32 um (f_T four times higher, C_PG four times lower), op2 senses W against Y
   (Z_Y > Z_X: a third faster), MN at L = 100 um. Open: see 9.
7. **op1 starved at start-up.** With its tail copied from MN5 (SG), op1 had no current
   while SG was still low, and could not bring I_P down. Fix: op1's tail is a 26:1 copy
   of the start-up circuit's bipolar sense (8 npn13G2 units at X: PTAT, DR6), with a
   PG floor of a quarter.
8. **Slow recovery of op1's PMOS mirror.** A 1:8 mirror with the leak replica on PD
   (about 12 pF at 0.25 uA) kept MPO sourcing microamps for microseconds after the
   input had reversed, and the loop ran into the zero state. Fix: a 1:1 mirror at the
   branch current, no replica.
9. **Start-up cycling.** From the ramp, a digital START released, the loops
   overshot I_P into the region where the bipolars are off, where X = Y holds
   whatever I_P (second review, case 1: op1 is blind there), and START fired again:
   the circuit cycled with a period of 10 to 15 us in every variant with a digital
   start-up. Causes seen on the way: START pulled PG far past the release point;
   cutting op2's tail kicked the taps by 0.3 V through the pair's gate capacitance;
   START fell before SG was preset; and with only 7 to 10 % of I_P between the working
   point and the bipolars' turn-off, any overshoot reached the dead region. Fix: the
   start-up pulls PG down in proportion to the deficit of sensed bipolar current
   below a threshold (a third of the nominal), fading out as the bipolars come on, so
   an overshoot is caught instead of released and restarted; op1 is the faster loop
   (it keeps the bipolars at V_T*ln8/R1 whatever SG does) and op2 the slower (25 pF
   on SG). From rest the whole circuit now settles without cycling (tt, 27 and
   100 C, scratch transients of the tran bench's circuit at code 32). The plan's SG
   preset (MN5 diode-connected during start-up) was dropped with the digital START:
   switching op2's output around it was part of the cycling.
10. **No DC operating point.** Newton, gmin and source stepping fail on the whole
    circuit from any node set tried; with PG held by a source, Newton converges in
    13 s; ngspice's transient operating point (optran) stops on 'timestep too small'.
    Fix in the benches: every working point is a 400 us transient from rest (uic),
    as the part itself starts (benches/calib.ctl); the .ac and .noise benches reach
    that point through 1 TH hold inductors on PG and SG, DC shorts to the values the
    transient ended at and open in AC. Each bench prints how far VREF still moved in
    the last 50 us (calib_settle_uv, tc_settle_uv).
11. **Bench bugs found.** In ngspice's control language `>` in a `let` is an output
    redirection: `v(cmp) > 0.5*v(vdd)` wrote a file and the search always kept the
    bit; `gt` is used now (calib.ctl, tran.ctl). `if $lp eq op1` compares vectors, not
    strings, and ran one branch for all three loops: the loop bench has three explicit
    blocks. `reset` drops an earlier `alter` (line and psrr did nothing): the supply is
    a parameter (`alterparam vdd`), and `alter` comes after `reset`. `reset` also
    restores the header's `.temp`: the tc bench sets the temperature and runs its
    transient without a reset. signoff reads `compose ... values` as a node named
    values: the benches keep running maxima in variables instead.
12. **Trim DAC 30 times too strong.** The unit current was 9 nA instead of 0.6 nA:
    the process's narrow-width effect gives a 1 um PMOS a lower threshold than a 17 um
    diode, so the diode-to-unit ratio was nowhere near 17. One LSB moved VREF 23 mV.
    Fix: the diode is 128 units of the unit's own shape (0.9 nA a unit, measured).
13. **Subtraction ratio 1.7 % off.** MN6 as one 21u device against MN5 as one 24u
    device: edge effects made the ratio 1.7 % off 7/8, which the subtraction turned
    into a 5 % VREF error (0.552 V). Fix: MN5, MN6, MN7 are 8, 7 and 7 separate unit
    instances (exact ratio, and each unit its own mismatch draw).
14. **op1 lost its gain at 100 C.** Its diode loads (W/L 0.1) sat at 0.43-0.46 V
    while the pair's source was at 0.50 V (the taps fall when hot): the pair went into
    triode, VREF 1.09 V at 125 C. Fix: loads and mirrors of W/L 0.4 (0.25 V at 100 C).
15. **Start-up pull-down leaking at 100 C.** A w=40u l=2u NMOS off leaked 0.7 uA at
    100 C and 1.35 uA at 125 C into PG, which op1 could not outweigh (VREF 0.79 V at
    100 C). Fix: two w=3u l=1u in series (stack), about 10 nA at 125 C.
16. **Settling slower than the plan's SAR counts.** After start-up the loops settle
    with a time constant of about 18 us at tt (op2's normal-mode loop: its gain is a
    quarter of the CAL-mode gain, and the CAL mode sets how fast op2 may be, DR8).
    With SETTLE 40 / BIT 6 / RESETTLE 30 cycles, READY rose with VREF 13.9 % low
    (t_ready 179.7 us, tran at tt). The counts are now SETTLE 20, BIT 4 (O2 moves
    about 50 mV a LSB in 4 us), RESETTLE 85: t_ready 143.5 us at tt, VREF 0.09 % from
    final at READY. The price: CAL runs on an unsettled part (VREF 34 % low at CAL
    start, op1's tail then off its final value), and the SAR code is 2 to 7 LSB from
    the DC search's (code_err, open). Faster settling (an SG preset, or op2 made
    faster in normal mode only) is the next step.
17. **A zero state with SG high.** A tc run whose transient started from the previous
    temperature's last state (ngspice's uic without reset) left SG charged while the
    supply ramped: the mirrors then sank every branch's current, X = Y = W near 0 V,
    and both amplifiers were blind (VREF 4 mV at 0 C). The start-up circuit pulled
    only PG. Fix: the same deficit signal also pulls SG down (a small stack, MNSG);
    a scratch transient from SG at 1.0 V now starts (27 C). The tc bench resets and
    sets the temperature with `option temp` before each run, so each run starts from
    rest.
18. **Line regulation and PSRR (open).** VREF moves 33 mV/V at tt (psrr 37 dB, line
    0.55 % over 1.08-1.32 V). In a 1 Hz analysis (hold inductors) op1's input moves
    1.7 mV/V and op2's 0.2 mV/V; op1 alone, with its output and tail bias tied to
    VDD, moves 0.65 mV/V. Attempt 1 (the symmetric second stage, whose two NMOS
    copies see the same drain swing) is in; op1's and op2's DC loop gains (35 and
    29 dB at 1 Hz, loop bench at tt) are the limit: the plan's 75 dB for op1 needs a
    cascoded PMOS mirror or a gain stage, not built yet.
19. **The planted fault on op1's Cc tests little.** With Cc a decade small (the fault
    patch), op1_pm is 84.8 deg at tt and 85.0 deg at ff_hot against 92.4 and 92.5 deg,
    still met; signoff counts the fault caught only because the ss_cold loop run gives
    no figure under the patch (its calibration ends in a dead state). Runs: the fault
    run of `.ci/run` on a clean clone, commit 753645c. op1's margin does not rest on
    Cc in this design (design notes 9: op1 is the fast loop); a fault that moves a
    margin the design depends on is still to be chosen (note on the issue).

## 3. Design failures of the second release

The second release rebuilt the start-up, op1's output stage, op2 and the SAR's
sequence after the review of the first release (its cases R3-1 to R3-10). The runs
were scratch transients of the whole circuit from the 10 us ramp (the tran bench's
circuit, trim at code 32, or with the SAR in d_cosim), standalone Tian loop decks and,
once the benches were rebuilt, `signoff sim signoff/wetgap.toml BENCH --corner C`
(schematic, 2026-12-25), called "bench runs" below.

20. **CAL ran on an unsettled core (R3-1).** The core conducted only about 10 us
    after the ramp, the loops then settled with a time constant near 20 us, and the
    SAR's fixed SETTLE count started CAL with VREF 19 to 79 % low. Fix: a start-up
    that pulls PG in proportion to the deficit of sensed bipolar current and presets
    SG under its final value; a core-up flag (UP, the sense against twice the
    threshold, delayed by a 1 pF capacitor) that the logic synchronises and waits for
    before it counts SETTLE; op2 cut to a quarter of its gm in CAL by a degeneration
    resistor, so its normal-mode loop could be made faster. Counts SETTLE 30, RST 1,
    BIT 2, RESETTLE 50 cycles. Bench runs: t_ready 110.5 / 117.5 / 107.5 us, SAR code
    equal to the DC search's at tt, ss_cold and ff_hot (code_err 0).
21. **VREF drooped at the hot end (R3-5).** Collector-substrate leakage diverted from
    Q1 lowers V_BE as well as unbalancing the pair. With 252 balance units the core
    with ideal amplifiers had a box TC of 32 ppm/C; with 224 it is 11.8 ppm/C
    (scratch run, logistic amplifiers, tt). The start-up's PG pull-down leaks a few nA
    at 125 C; a replica of its stack on op1's PMOS mirror node cancels it. The
    subtraction mirror's gate leakage (20 nA on SG at ff_hot) became an offset of op2;
    four dummy gates on op2's diode node DD cancel it. Bench runs: tc 18.3 ppm/C at tt,
    22.9 ppm/C at ss_cold, 76.6 ppm/C at ff_hot (open, section 4).
22. **op2's tail from op1's bias starved it.** A tail copied from the bipolar sense
    or from SG alone left op2 without current while SG was preset low. Fix: a split
    tail from two subtraction-mirror units (each side its own source, so each half of
    the load runs at MN5's unit density) with a small floor from PG.
23. **op2's slew and overshoot killed the core.** Released together with PG, op2 met
    W a volt above Y while I_P overshot, slewed SG past the working point, the mirrors
    took all of I_P and op1 was blind. Fix: SG preset from a replica of the mirror
    unit while UP is low, and UP delayed after the raw flag.
24. **VCP put MPO in triode.** A 1u/20u PMOS diode sat at VDD - 0.48 V and left
    op1's output PMOS no V_SD; PG stuck near VDD. Fix: a 0.15u/20u diode in strong
    inversion fed by a local three-stack reference (VDD - 0.6 to 0.75 V).
25. **VCN at ss_cold.** A single long diode left op1's cascode gate at 0.08 V over
    MNO's V_GS at ss_cold (PG only 0.44 V) and MNO went into triode. Fix: a copy of
    the cascode on a copy of the load at the load's current.
26. **op2's pair without headroom at ff_hot.** With taps at 0.45 of R2 the pair's
    drains were 0.12 V under its sources at ff_hot (7 dB of loop gain). Fix: op2 on
    its own taps at 0.62 (YT2, WT), op1 keeps 0.45.
27. **Preset switch leakage.** With its gate node left to fall to VSS after UP, the
    SG preset switch leaked 20 to 30 nA from SG at ff_hot (4 mV at W). Fix: a unit
    replica at I_ref keeps that node 40 mV under SG.
28. **Narrow-width offset in op2's mirror.** A 28u-wide load sat 55 mV under SG at
    ff_hot against the 3u units of the subtraction mirror (1.2 mV offset). Fix: the
    load built of the mirror's own units.
29. **A 14 mV offset of op2 in CAL.** Cutting op2's tail in CAL dropped the pair's
    sources until the pair was in triode. Fix: the degeneration resistor of note 20,
    which changes no current.
30. **Tap pole from a large op2 pair.** 1000 um2 a side put a pole near 170 kHz on
    the taps and op2's CAL loop rang near 80 kHz. Fix: 250 um2 a side.
31. **UP high during the ramp.** An NMOS capacitor to VSS held the delay node low
    while the pull-up was still below threshold, so UP rose at 0.5 V of supply. Fix: a
    PMOS capacitor to VDD.
32. **Slow preset mirror.** A 1u/10u mirror took tens of microseconds to turn on.
    Fix: short devices.
33. **'timestep too small' (R3-9).** Transients from rest stopped on an npn13G2 of
    Q1, or on node UP, at 0.8 to 16 us and in the search's trials. Gear integration
    with KLU removed most; at ss_cold the startup, tc and noise benches still stopped
    (bench runs). An rshunt of 1 Tohm on every node (1 pA/V, far under the nA
    currents of the core) let all three run. Later failures came at two places:
    50 ns after a trial's comparator reset fell, where the search's altered level
    reaches the circuit as a 20 ps step, and 5.2 us into the ramp of the tc bench's
    100 C run (see also notes 36 and 41). Copies of the failing decks ran through with
    trapezoidal integration; a maximum step of 0.1 us and reltol 1e-4 did not help.
    5 pF on the control inputs (5 ns edges) let Gear through a trial, but rang under
    trapezoidal integration ('trouble with node cal' in two tc runs of a CI run),
    and backward Euler ran too slowly for the benches' time-outs. The DC benches
    and the tran bench's search now integrate trapezoidally with 20 fF on the control
    inputs; the SAR's transient and the startup bench keep Gear, which has not
    stopped there. Every bench stops with an error when its transient ends early,
    and signoff then takes no figure.
34. **Non-quasi-static MOS (second review, case 3).** The loop and tran benches were
    run at tt on a copy with the kit's ``rfmode=1`` (NQS PSP) on the core's PMOS
    sources and the subtraction mirror's units, against the same benches on the
    quasi-static schematic (bench runs, dense loop sweep). op1's margin rose from
    67.3 to 72.3 deg and op2's (CAL) from 52.3 to 59.8 deg; the loop gains at 1 Hz did
    not move (48.7 and 50.1 dB); the tran figures did not move (t_ready 110.5 us,
    code 31, VREF 605.6 mV against 605.8 mV). No margin rests on the quasi-static
    model, so no row was added. In that copy the DC search first stopped on
    'timestep too small' at node Y during a trial; with the control edges of note 33
    it ran.
35. **A forced offset outside the calibration.** The first forced-offset run put the
    offset source in series with op1's input, ahead of the CAL input switches; the
    calibration then never saw it (code 31 at +4 sigma, VREF 67 mV low). The offset
    is now forced behind the switches, in series with the pair's gate, in a copy of
    op1 that the bench writes (benches/tran.sh); at +4 sigma the SAR finds code 5 and
    VREF ends 1.3 mV from 600 mV (tran_offset at tt).
36. **Self-heating back on in the extraction.** Once the benches simulated the drawn
    npn_array, 5 of 10 mismatch samples of the tran bench stopped their DC search
    on 'timestep too small' at an npn13G2 of the array, each 50 ns after a trial's
    comparator reset fell (tran bench, 10 samples at tt). Magic's netlist gives
    every unit the kit's default selft=1, where the schematic has selft=0 (DR10). A
    copy of one failing deck with selft=0 added ran through. Fix: ``make extract``
    adds selft=0 to each npn13G2 of Magic's netlist and the whole-circuit benches
    take that netlist (``extracted`` in ``signoff/wetgap.toml``); signoff still
    checks it against the schematic and Magic's capacitance.
37. **op1's output cascode in triode at ss_cold (R3-4).** PSRR was 27.2 dB and op1's
    loop gain 38.9 dB at ss_cold. At 1.08 V and -40 C op1's output O2 sits at PG,
    only 0.44 V, and VCN, from two stacked diodes, rose 0.13 V from ff_hot to
    ss_cold: MNOC had 0.04 V across it. Fix: VCN from a PG copy into one diode on
    375 kohm of rppd, so NO sits at 0.25 to 0.28 V at every corner. Bench runs: op1's
    loop gain 63.9 dB and PSRR 57.2 dB at ss_cold; other rows did not move.
38. **Gate current of the trim switches (R3-4).** PSRR was 29.8 dB at ff_hot. With
    each block on its own supply in an .ac run, 61 nA/V of op1's output current came
    from the trim DAC: each on switch (0.5u/0.5u, gate at VDD) drew 0.66 nA of gate
    current at ff_hot, rising with VDD, and at mid-code five sit on DA and one on DB
    (1.2 mV/V at op1's input). Fix: switches of 0.3u/0.13u; op1's supply error
    1.20 to 0.09 mV/V, PSRR 41.9 dB at ff_hot (bench runs).
39. **op2's tail followed the supply (R3-4).** op2's loop gain was 29 dB at ff_hot and
    op2 carried the rest of the supply error there. MNT's drain sits on PBT, which
    tracks VDD, and the 4 um tail sources gave 7.8 nA/V (0.3 nA/V with an ideal tail in
    a scratch run). Fix: a cascode MNTC on MNT, biased from a PG copy, and 8 um tail
    sources. Bench runs: op2's loop gain 39.0 dB, PSRR 47.3 dB at ff_hot. The pair
    is at the edge of triode there (0.16 V across it against 0.17 V), which caps the
    gain near 39 dB; the pair's bulk at VDD raised it but cost op1 10 to 13 deg of
    margin through the gate-to-bulk capacitance on the taps (45.9 deg at ss_cold),
    and was not kept. op1's gain at ff_hot (33.8 dB) is set by the core PMOS's gate
    leakage on PG (313 nS at ff_hot against op1's 10.4 uS effective Gm).

## 4. Rows still open, with their attempts

**vref_sigma (0.8 % after calibration).** The calibration nulls op1's offset only;
the rest of the core's mismatch passes to VREF, multiplied seven to eight times in the
subtraction for the mirrors. Group shares with ideal calibration (op1's mismatch
off), 10 fixed-seed samples a group at tt (scratch runs of the study deck with the
kit's ``mm_ok``): all groups 1.23 %, subtraction mirror 0.79 %, PMOS sources 0.52 %,
npn array 0.52 %, op2 0.42 %, resistors 0.38 %. Attempts:

1. The first release's sizes (MP 2048 um2, mirror units 3u/100u, K1 = 36): 1.05 % on
   the 47 of 50 samples that ran, at the DC search's code (first release's CI run).
2. The second release's circuit, with the SAR at each sample: 1.52 % calibrated,
   3.36 % before calibration, over 10 samples of the tran bench at tt (bench run);
   after design note 42, about 1.34 % calibrated and 2.97 % before calibration over
   the mc bench's samples (CI run on commit ecf022a; 2 of 50 stopped, so the row had no
   figure); 1.38 % and 2.94 % over all 50 (CI run on commit e424070, after note 58).
3. MP at 8192 um2 and op2's pair four times larger (scratch runs): PG's and the taps'
   capacitance slowed both loops, READY came at 190 us at tt and several runs had
   not settled at the end; reverted.

Halving the mirror's share needs four times its area (SG's capacitance, and op2's
loop, four times slower), and the PMOS sources the same on PG; attempt 3 showed that
the READY row does not leave that much speed. With an offset trim alone the row
looks out of reach in this architecture; it stays listed with its figure.

## 5. Later failures of the second release

40. **Line regulation at ff_hot, 0.59 %.** Once UP is high the SG preset switch is
    off, and its source R was held under SG by a replica fed from I_ref, which comes
    from a stack with its gate at VDD and falls with the supply. At ff_hot R fell
    from 0.16 to 0.08 V between 1.32 and 1.08 V, and the open switch leaked 5.2 nA
    from SG at 1.08 V against 0.5 nA at 1.32 V (op2's input moved 0.45 mV, VREF
    3.5 mV; scratch run of the line bench's circuit at code 31). Fix: R fed from a
    PG copy (I_P/16), switched in by UP; its leakage is 3.5 pA. Bench runs: line
    0.120 % at ff_hot (0.091 % tt, 0.044 % ss_cold), PSRR 61.6 dB at ff_hot.
41. **'timestep too small' on a fast start-up edge.** With note 40's change the
    tran bench's DC search at ss_cold stopped at 19.5 us, where UPR switches, and
    the line bench at ff_hot had stopped in its 1.14 V run at 15.4 us. Cause: the
    edge of the 0.13u inverter after UPR. Fix: that inverter 1u long (UP follows UPR
    microseconds later, so nothing needs its speed); a 5 fF capacitor on UPR also
    let the search through in a scratch run.
42. **tc at ff_hot, 108 ppm/C.** VREF fell about 60 uV/C at ff_hot. With ideal
    amplifiers (integrating sources holding YT = XT and WT = YT2, scratch runs on the
    extracted cells at 1.2 V) the ff core moved 1.1 mV over -40 to 125 C (11 ppm/C),
    so the corner's own HBT, resistor and MOS parameters were not the cause. With
    the whole circuit at code 31, op1's input error went from -0.23 mV at -40 C to
    -0.69 mV at 125 C, and VREF moves 21 mV per mV of it. The core PMOS's gate
    current into PG (23 nA at -40 C, 40 nA at 125 C at ff; 4 nA at tt) must be sunk
    by op1's output stage, which needs an input offset of I_L/(4 gm1); CAL cannot
    see it, because O2 is off PG there. Attempts: an NMOS gate on PG drawing a like
    current (tc 28.7 ppm/C at ff_hot, but its current follows PG from VSS, not
    VDD - PG: VREF rose 14 mV from 1.2 to 1.32 V at ff_hot, vref_error 14.9 mV);
    a PMOS gate replica on op1's mirror node PDC (tc 51.7 ppm/C, but it sits ahead
    of the CAL switch, so the SAR trimmed it out, and its 65 pF slowed the mirror:
    code_err 3, t_ready 136.5 us); op1's second-stage ratio doubled (tc 46.0 ppm/C
    at ff_hot, but op1's margin fell to 30 deg at tt; with 120 pF more on PG it came
    back to 60 deg at ss_cold, while t_ready rose to 148.5 us at ss_cold and idd to
    24.7 uA at tt, too close to their limits). Bench runs of 2026-12-25 and 26.
    Fix (fourth attempt): the core PMOS at 45u/22.5u (1013 um2, W/L 2 as before so
    that every PG copy keeps its current; half the gate current and half the gate
    capacitance), op1's second stage at 1:6 (copies of 12 units) and 60 pF of MIM
    from PG to VDD for the capacitance given up. Bench runs of the same change with
    the PMOS at 64u/16u: tc 45.3 ppm/C at ff_hot; op1's margin 68.3 / 61.6 / 75.4 deg
    and op2's 51.8 / 55.9 / 56.6 deg at tt / ss_cold / ff_hot. At 64u/16u the trim
    DAC's PG copy ran at half its current and the trim range ran out at +-4 sigma;
    W/L 2 restored it (tran_offset at ss_cold, offset at +-4 x 0.7 mV: codes 3 and
    63, t_ready 128.5 us).
    The costs: the PMOS sources' share of vref_sigma rises by about the square root
    of two, and op2's loop gain at ff_hot falls (the shorter PMOS's lower output
    resistance at W). The CI run's figures are in the README's table.
43. **'timestep too small' once more.** An earlier CI run stopped in a
    trial of the loop bench's search at ss_cold (50 ns after a comparator reset
    fell, trapezoidal) and in the tran bench's SAR transient at tt (19 us, Gear,
    while the start-up pulled PG). The search's comparator resets now come from a
    PWL source with 5 ns edges at fixed times (the trials' schedule does not
    depend on their outcome), whose corners are the solver's breakpoints, in place
    of levels altered between two steps; the loop bench at ss_cold then ran (bench
    run). The tran, mc and tran_offset benches run a deck that stopped on
    'timestep too small' once more with the other integration method and take
    their figures from that second, complete run; the first run's log is kept
    beside it (NAME_stopped.log).

**tc_mismatch (60 ppm/C on mismatch samples at tt).** With the trim nulling op1's
offset at the calibration temperature, the correction drifts with temperature on a
mismatched part unless the trim current and op1's gm keep their ratio (DR6). In the
CI run on commit ecf022a, 8 of 10 samples ran: 10.5 to 103.6 ppm/C, four above the
limit; the other two stopped on 'timestep too small' about 20 us into a temperature
run's ramp (trapezoidal integration; in the run before, four of ten stopped in the 75
to 125 C runs). After note 58 all 10 ran (CI runs on commits 07d360c and e424070):
10.5 to 103.6 ppm/C, four above the limit. The row stays listed. The drift's cause and three attempts on it are in notes
52 and 53 (third release).

## 6. Design failures of the third release

44. **The top has a false DC solution.** An operating point of the whole top at a
    fixed code (Newton, with PG, SG and VREF nodesets from the tran bench) converged
    to VREF 0.51 V at 27 C with Y above the supply, and a temperature sweep from it
    ran through 0.40 to 1.05 V; the core with an ideal op1 in its place converged
    to a state with PG at VDD. The model bench's block runs of the top are
    therefore transients from rest at fixed codes, as the DC benches' working
    points are; op1 alone at a held PG converges at DC in under a second, so its
    runs are operating points (scratch runs).
45. **'timestep too small' in the model bench.** On the tran bench's netlist
    (trapezoidal, reltol 1e-4) the calibrated circuit's run from rest at 125 C
    stopped at 27.5 us on the Q array's unit x0 (tt); on the DC benches' netlist
    (trapezoidal, reltol 1e-5) the run at code 16 and -40 C stopped at 18.3 us on
    the start-up's QS1. The second case, rerun alone to 120 us: trapezoidal at
    1e-5 stopped again; Gear at 1e-5 and 1e-4, trapezoidal at 1e-4, and
    trapezoidal at 1e-5 with gmin 1e-13 or abstol 1e-13 all ran. The model bench
    runs the DC benches' netlist with Gear at reltol 1e-5. R3-9 itself stays open.
46. **The core's equations left 1.6 mV.** With RF/R2 and the PTAT gain fitted by
    least squares to VREF and V(X) at -40, 27 and 125 C, the model missed the
    runs by -0.9, +1.6 and -0.6 mV at tt (model bench run at tt, 2026-12-26): the
    ideal equations do not carry the
    subtraction mirror's ratio or op2's offset over temperature, and an exact
    three-parameter fit of RF/R2, the PTAT gain and an offset is ill-conditioned
    (RF/R2 came out at 0.06). RF/R2 is now the drawn ratio, and the PTAT gain and a
    v_sys(T) of second order go through the three runs.
47. **VREF is second order in the trim code.** With codes 16 and 48 at each
    temperature, code 32 predicted by a straight line lay 2.2 to 3.6 mV under the
    calibrated circuit at code 32 (model bench runs at tt and ss_cold, 2026-12-26): VREF fell 32.5 mV from code 16
    to 32 and 37.0 mV from 32 to 48 at tt, 27 C. op1's tail follows the bipolar
    current, so the trim's step at op1's input grows as VREF falls. The block runs
    now take three codes (20, 32, 44) a temperature and the model carries a term
    in the square of op1's offset.
48. **The model's SAR one code low at ff_hot.** op1's block run put the
    comparator's threshold at code 31.94 where the calibrated circuit kept code 32
    (model bench run at ff_hot, 2026-12-26).
    Two causes. The run sat at the mean of two codes' working points, which, with
    VREF second order in the code, is not code 32's own; and it took op1's current
    from PG with CAL low, which adds the gate current of op1's own PG-side devices
    (MPF, MPVC, MPR: about 650 um2 of gate, 2.9 nA at ff_hot, a quarter of an LSB)
    that the comparator in CAL never sees. op1 now runs at code 32's working point,
    in CAL, with O2 held at PG by a source on its inner net: the current into that
    source is what moves O2 against PG in calibration (model bench, ff_hot: -2.19 nA
    at code 32, CMP high, as in the circuit's search).
49. **Codes that a slip makes equal.** With the trim_msb_16 fault the MSB has the
    units of bit 4, so codes 16 and 32 give op1 one and the same offset, and the
    fit had no gain; the bench then gave no figure at all, not the DNL that the
    fault must fail. Codes 20, 32 and 44 stay apart under that slip.
50. **The bare SAR block fails the kit's density rules.** The kit's minimal KLayout
    deck reported its 14 density rules on the flow's GDS, which holds no fill; the
    flow bench runs the deck without density rules, since density belongs to the
    layout that holds the block. The kit's filler script (klayout, filler.py) on
    the flow's GDS of the CI run on commit ecf022a left all 14 density rules
    failing, since their windows are larger than the block; the waiver is listed
    (flow_density).
51. **Crossing corners on the final design.** `make crossings` (loop, startup and
    tran benches at ff, 125 C, 1.08 V; ss, -40 C, 1.08 V with best-case passives;
    ff, 125 C with worst-case passives; schematic, 2026-12-26; the tran runs of the
    first two corners repeated alone, after the first ones were cut short by an
    edit of benches/tran.sh while they ran). Every block works there and every
    row of those benches is met: op1's margin 74.7 / 59.2 / 79.7 deg and op2's
    54.3 / 50.8 / 55.2 deg; the startup bench's eight zero states reach the working
    point in every case (stuck_cases 0, where the design of notes 40 to 43 left two
    slow at the first corner); READY at 117.5 / 124.5 / 111.5 us, VREF 4.1 / 3.0 /
    5.2 mV from 600 mV, the SAR's codes 32 / 31 / 31. At the last two corners the DC
    search's first transient stopped on 'timestep too small' (R3-9) and its rerun
    with Gear gave codes 31 and 32 (code_err 0 and 1).
52. **Which mismatch spoils the TC (tc_mismatch).** The tc bench on copies of the
    netlists with the kit's mismatch on one device group only (`make study-tc`,
    benches/study/mm_groups.sh, 10 samples at tt, 2026-12-26; the kit draws only
    for devices whose mismatch is on, so the groups compare as spreads, not sample
    by sample). op1's group (op1, its pair, the trim DAC): 3.6, 110.7, 40.1, 64.5,
    52.1 ppm/C on the five samples that ran; the subtraction mirror: 4.8 to 31.9
    ppm/C (9 ran); the PMOS sources: 3.6 to 20.9 ppm/C (6 ran); npn, op2 and
    resistor groups not run (the study was stopped for the attempts below). The
    other samples stopped on 'timestep too small' (trapezoidal, R3-9). Cause, from
    op1 alone at the top's working point at code 32 and -40 / 27 / 125 C (scratch
    runs of benches/model_op1.inc): the trim's step at op1's input is 95.3 / 106.6 /
    136.5 uV, because gm1 falls from 92 to 67 uS (the tail's floor from PG keeps it
    short of PTAT, and the pair leaves weak inversion) while the trim's unit
    current stays within 8 %. op1's own offset is mostly threshold mismatch and
    does not follow that law, so a part calibrated at 27 C drifts by the code's
    distance from 32 times that change: the samples whose codes lay furthest from
    32 (43 and 38) have the highest TC in the CI run (103.6 and 89.3 ppm/C).
53. **Three attempts on the trim's temperature law (tc_mismatch).**
    Attempt 1: op1's floor cut by a PMOS switch once UP rises (the tail PTAT
    alone in CAL and after), the trim diode at 256 units to keep the LSB. op1
    alone: gm1 34.9 / 37.6 / 39.1 uS, the trim step within -12 / +5 % of 27 C (old
    trim DAC). In the whole circuit at tt (bench runs): startup bench 4 of 8 zero
    states stuck (op1 without authority once UP is high), READY 120.7 us with VREF
    0.71 % from its final value (row ready_vref missed: op1's gm halved), and the
    tc run and 8 of its 10 mismatch samples stopped on 'timestep too small'.
    Reverted.
    Attempt 2: the tail's PTAT part doubled or quadrupled (MPT 6u/2u, 12u/2u),
    floor kept. op1 alone: trim step 75.0 / 78.9 / 94.0 uV (+19 % at 125 C) and
    54.0 / 53.6 / 60.6 uV (+13 %), but at four times the tail op1's systematic
    current at code 32 reaches -73.5 nA at 125 C (7 LSB), the pair and its diode
    loads out of headroom. Not taken to the whole circuit: doubling leaves
    two-thirds of the drift.
    Attempt 3: the trim's unit current shaped like gm1, a PTAT current from an SG
    copy taken off the PG copy before the unit mirror (1.5u/200u to 0.15u/50u on
    NR). op1 alone: the SG copy does not follow PTAT at NR's voltage (39.8 to 32.6
    nA from 27 to 125 C at 1.5u/200u) and the step is 58.5 / 50.4 / 85.6 uV, worse
    than without it. Reverted.
    The row stays listed. The drift follows gm1's law, so a remedy is a tail that
    is PTAT in CAL without giving up op1's start-up authority, or a trim current
    derived from gm1 itself (a replica of op1's pair); neither was built.
54. **R3-9 once more: damped trapezoidal integration.** ngspice's XMU option
    below 0.5 damps the trapezoidal rule; at 0.4 it ran the model bench's case of
    note 45 (code 16, -40 C) where plain trapezoidal stopped. With XMU 0.4 in the
    tc bench and the DC search, and the SAR transient on trapezoidal with XMU 0.4 in
    place of Gear (bench runs at tt, 2026-12-26): the tc bench's mismatch samples
    still stopped on 'timestep too small' in 2 of 10 (other samples than in the
    CI run), the tran bench's in 1 of 10 (sample 9's DC search) against 3 of 10,
    and the mc bench's in 1 of 50 against 2 of 50; the nominal figures did not move
    (READY 116.5 us, VREF 4.55 mV from 600 mV, tc 4.28 ppm/C). Which samples stop
    changes with the integration rule and its damping, so the stops are not cured,
    only moved; the change was not kept.
55. **The model kept its CAL flag through a supply loss.** In the records bench,
    which runs many power-ups in one simulation, a second power-up settled with
    the after-CAL time constant: VREF at READY 0.6023461 V against 0.6023636 V in a
    fresh simulation (tt parameters, offset zero). The model now clears the flag
    when the supply falls below 90 % of its nominal value; the records bench's
    work-round was removed (test_records, make model-records rerun).
56. **The SAR ends half an LSB low.** The search keeps a bit while op1 sinks
    current from O2, so it ends on the highest code below the zero of op1's
    residual, one code under the nearest in about half the cases (records over 161
    offsets: 46 / 43 / 66 cases one below, none above, on the parameter sets of the
    CI run on commit ecf022a); calibrated VREF sits about half an LSB (1.1 mV at tt)
    high on average. It is within the rows (vref_error 4.6 / 7.0 / 0.6 mV); a
    half-unit fixed source in the trim DAC would centre it and was not built.
57. **Icarus 12 rejects the SAR bench.** /usr/bin/iverilog (Icarus 12) does not
    take the bench's array literal; tb/run.sh uses the Icarus on PATH (13, in
    /usr/local/bin), prints its version, and fails on a compile error.
58. **'timestep too small' at the start-up flag (R3-9).** Seven stopped runs of
    the tc bench at tt (the nominal deck and mismatch samples, trapezoidal, bench
    runs of 2026-12-26), each rerun alone, all stopped 18.8 to 21.2 us into a run
    from rest at one moment: the flag node U rising, UBR at 0.59 to 0.67 V and UPR
    at the foot of its rise (0.03 V). In one of them (the nominal deck's 75 C run),
    ngspice's debug output read NaN at PG on every try down to a step of 6.25e-19
    s, and every device's operating point read NaN after the stop; 100 iterations
    a time point (itl4) stopped at the same time. Likely cause: UPR and UB were sub-fF nets
    behind high-gain inverters (only the gates of a few short devices on them), as
    were op1's control-logic nets; which device first returned NaN was not found.
    Not cures, each tried on the whole tc bench (the nominal deck and 10 samples,
    11 decks of nine runs from rest; a deck ends at its first stop): the control
    inputs driven at the pins with PWL edges in place of 1 kohm and 20 fF (4 of 11
    decks stopped, against 3 of 11 before), and that with Sparse 1.3 in place of
    KLU (4 of 11, one at the same time as under KLU). gmin of 1e-10, 1e-11 or 1e-13
    let four stopped decks through, as other small changes did, and was not
    taken. Fix: estimated wire loads of 5 fF on the flag's nets (UBR, UPR, UP, UB)
    and on op1's logic nets (CALB, CRB, EN, ENB, COB), as the top's estimates give
    for some 50 um of route; the control inputs and the solver as before. The tc
    bench at tt then ran all 11 decks to their end (99 runs from rest), tc 4.279
    ppm/C as before, and tc_mismatch gave a figure on every sample (10.5 to 103.6
    ppm/C, four above the limit, as in note 52); the mc bench (50 samples) and the
    tran bench (nominal and 10 samples) at tt also ran with no stop (bench runs).
    In the CI run on commit 07d360c
    every DC, tc and tran run ran to its end, but mc sample 24 stopped at 19.14 us
    in its SAR transient (Gear), again as the flag switched (UBR at 0.51 V, UPR at
    0.12 V); its figures come from the bench's rerun, which signoff refuses, so
    vref_sigma has no figure there. Rerun alone, that deck stopped at the same
    time; 5 fF more on ND, 20 fF on UPR, or UBD's MOS capacitor drawn as an ideal
    one each let it through, as any small change did (note 54). The sub-fF nets
    were one cause; whatever else makes NaN at that edge was not found. In the CI
    run on commit e424070 (documents changed only) no run stopped. R3-9 stays open.
59. **R3-9's cause: a failed time step poisons its retries.** A scratch wrapper
    around the kit's PSP library (it passes each call of the OSDI descriptor on and
    reports the first instance whose currents come back non-finite, and counts the
    time points whose Newton iterations did not converge; run here, not part of
    the project) was run on mc sample 24's SAR transient, the deck of note 58, on
    2026-12-26. The chain: at 19.14 us UBR crossed XMIU2's threshold, and in a 2.3
    ns step UPR's iterates swung past the rails (0.17 to 2.3 V, E to 4.1 V, ND to
    1.1 V); the step failed after 100 iterations. ngspice then retries an eighth of
    the step from the failed step's last iterate. The kit's bipolars (built-in
    VBIC) predict their own start from their stored states, but the PSP devices,
    loaded through OSDI, evaluate that iterate as it stands, so each retry began
    further off; the threshold stack's weakly tied nodes (NR1 to NR3) ran to 1e13
    V, XMNR2 was the first device to return NaN, and every later retry began at
    NaN, down to a step of 1e-19 s. Counted in the SAR transient at tt on 15
    mismatch samples (1 to 8 and 20 to 26), the flag's edge failed to converge
    once or twice in 12 of them, sample 24 for good; the calibration's clock edges
    failed about 10 to 20 times a run in op1's logic gates and recovered every time,
    since their nodes are driven ones that the next iterate corrects. First fix: the
    kit's smallest MIM capacitor (7u x 7u, about 73 fF) on UPR, which slows its
    edge to some 20 ns (an estimate, not measured); UP's delay is microseconds. On 13 of those samples rerun
    with it (1 to 8, 20 to 22, 24, 26), the flag's edge converged every time (no
    failure between 10 and 30 us) and sample 24 ran to its end; the calibration's
    failures stayed (10 to 18 a run). The same capacitor on COB as well cut those
    only from about 14 to 11 a run (five samples) and was not kept. With the
    capacitor, the mc bench at tt (50 samples) ran to its end (vref_sigma 1.379 %,
    as before), as did the tc bench at tt (nominal and 10 samples, 99 runs; tc
    4.279 ppm/C, tc_mismatch 10.5 to 103.6 ppm/C, as before), but the tran bench's
    DC search on sample 1 stopped at 18.9 us (bench runs, 2026-12-26). The DC
    benches' transients from rest step up to 0.5 us (trapezoidal); counted as
    above, their flag failed to converge 3 to 6 times a run, at UPR's edge and at
    UP's (19 to 27 us at tt), in 4 of 4 decks of the DC search. Tried, each on 4 to
    8 of those decks: 73 fF on UP and UB as well (1 to 3 failures a run left), Gear
    (1 or 2), a 0.1 us tmax (none, at twice the run's time), breakpoints every 0.1
    us from 12 to 60 us from a pulse source that drives nothing (none, 1.5 times),
    the same every 0.2 us (one failure in 2 of 8 decks, at UP's edge; a pulse of
    no amplitude set no breakpoints, so it swings 1 mV), and a
    damped sine on a capacitor to bound the steps through the truncation error
    (no effect at trtol 7). Kept: the MIM capacitor on UPR, UP and UB (ip/startup.sp)
    and breakpoints every 0.2 us from 2 to 46 us (benches/ctl.inc; the tran bench's
    UP rose at 38 us at ss_cold in the CI run on commit a4bfa46, and a start at full
    supply switches the flag earlier). On 6 decks (the nominal one and samples 1, 2,
    3, 8, 9; sample 1 being the one that had stopped) no step failed to converge
    from 0 to 60 us, where the supply ramp had also failed three times a run, at
    about 1.3 times the time points of a run (4000 against 3150 tried). The SAR transient steps
    at most 0.1 us already and keeps its own sources. The benches' time-outs in
    signoff/wetgap.toml were raised to match. In the CI run on commit faa2965 no
    run of any bench stopped; its figures agree with the run on 07d360c's within
    0.1 % but for READY at ss_cold, one clock later (128.5 to 129.5 us; likely
    UP's slower edge, not looked into), VREF at READY's edge (within 5 %),
    trim_dnl (0.5 %) and model_match's microvolts. The cost: the tc bench's decks
    took up to 402 s against up to 218 s in the run on commit a4bfa46, and CI
    4073 s against 2584 to 2706 s. R3-9 is closed; op1's logic still fails to
    converge at some of the calibration's clock edges and recovers each time
    (above).

## 7. Design failures after the third release

60. **CAL on a core 30 % low when slow, hot and at 1.08 V.** With slow MOS at 125 C
    and 1.08 V (wcs passives, `signoff/ss_hot.toml`, a corner inside the
    specification's ranges that no run had covered) the tran bench gave READY at
    136.2 us with VREF 0.97 % under its final value (row ready_vref), CAL started
    with VREF 30.6 % low, and on 3 of 4 mismatch samples the SAR ended on code 32
    where the DC trim search found 29 (bench runs of 2026-12-27, `signoff sim
    signoff/ss_hot.toml tran --corner ss_hot`, with and without `--samples 4`).
    Cause, from transients of the tran bench's circuit at code 32 with CAL low
    (scratch runs at 11 corners: the three of the specification, ss_hot, and
    slow, typical and fast MOS at the other ends of supply and temperature): SG's
    preset, a replica at 80 I_ref, sat 0.02 to 0.08 V under SG's working point at
    -40 C but 0.11 to 0.20 V under it at 125 C, because I_ref is about flat over
    temperature while the mirror units' working current is PTAT (0.11 uA at
    ss_cold, 0.20 uA at ss_hot). op1's and op2's tails are copies of the mirror
    unit, so both amplifiers started starved there: op2 lifted SG at 4.5 mV/us
    for 30 us, then op1 (its input saturated at 6 mV) moved PG at about 1 mV/us,
    and VREF entered its 0.5 % band 106 us after the ramp. A second fault showed
    once the preset was raised: the preset's current switch took UP, whose edge
    is microseconds slow, while the replica left SG on UB's sharp edge, so the
    replica pulled SG down by up to 40 mV at the release (scratch run with five
    times the preset's current).
    Tried and not kept (scratch runs, tt and ss_hot first, then the cold corners):
    the preset's current taken from the bipolar sense, alone, gated by UPR, or as
    a comparator that charges SG up to a copy of the sense (the sense runs several
    times its working value until op1 settles the core, so SG overshot its working
    point by 30 to 170 mV at tt and at -40 C, the bipolars starved, and the start-up
    and flag cycled every 6 us at ff, -40 C, 1.32 V); the sense's excess over one
    mirror unit added to op1's and op2's tails (tt slowed or rang); op2's tail
    doubled (VREF 31 us after UP -24.7 % against -32.3 % at ss_hot); the preset's
    current raised two to five times (at ss_hot SG still 0.10 to 0.045 V low at
    UP; at -40 C the preset sits only 0.02 V under the working point already).
    Fix (ip/startup.sp): the preset replica fed from its own PTAT reference, a 1:8
    pair in weak inversion over an rppd resistor with a PMOS mirror, started by a
    few nA from I_ref and powered only while UP is low (it carries 1.7 to 1.8 times
    a mirror unit's working current, DC runs at four corners), and the replica's current switch and
    the replica leave SG on the same sharp edge (UPB, from UB). In the same scratch
    runs SG sits within -0.056 to +0.007 V of its working point at UP at all 11
    corners (-0.199 to -0.023 V before), VREF is within -1.4 to +2.9 % of its final
    value 31 us after UP (-32.3 to +2.2 % before), and the flag rose once
    everywhere. Bench runs at ss_hot (nominal and 4 samples): READY at 136.5 us,
    VREF 0.003 % under its final value at READY's edge, CAL starting with VREF
    1.5 % low, and the SAR equal to the DC search on every sample (codes 29 to 40);
    with op1's offset forced to +4 and -4 sigma, READY at 136.5 us and VREF within
    +0.003 / -0.075 % of final at READY's edge. At the specification's corners
    the tran bench's READY, codes and VREF are as before but READY 1 us later at
    tt and ss_cold (117.5 and 130.5 us). The SETTLE and RESETTLE counts are
    unchanged.
