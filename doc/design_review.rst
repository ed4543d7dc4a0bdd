.. ============================================================================
.. design_review.rst -- Wetgap review table
.. ============================================================================

Wetgap design review
====================

1. Scope
--------

The plan was reviewed before any circuit existed (DR1 to DR10), a second review of
the plan added five cases (R2-1 to R2-5), and the first release was reviewed by
reading its netlists, benches and run folders (R3-1 to R3-10). A review of the third
release ran its tran bench at a corner no run had covered (R5-1). The table below keeps
every case: the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with its latest figure.

Runs named in the table:

- *bench runs*: ``signoff sim signoff/wetgap.toml BENCH --corner C`` on the
  schematic netlists, one bench and one corner a run, 2026-12-25.
- *CI run*: ``signoff run signoff/wetgap.toml`` inside ``.ci/run`` on a clean clone
  of commit ecf022a (extracted leaves where drawn), 2026-12-26.
- *last CI run*: the same on a clean clone of commit faa2965, with the flag's
  capacitors and the DC benches' breakpoints of design notes 59, 2026-12-26; its
  table is the README's. Its values.csv agrees with that of the run on commit
  07d360c within 0.1 % but for READY at ss_cold, with and without the forced
  offsets (128.5 to 129.5 us, one clock later), VREF at READY's edge (rows
  ready_vref and ready_vref_offset_hi and _lo, within 5 %), trim_dnl (within
  0.5 %) and model_match's microvolts (within 16 %); vref_sigma and
  vref_sigma_uncal had no figure there. Of the figures marked *CI run*, those of tc, op1's loop gain, READY, idd,
  the forced-offset codes, the noise densities and the drawn leaves were read
  again in the run on commit 07d360c and are the same to their printed digits; the
  others were not read again.
- *crossings*: ``make crossings`` (``benches/study/crossings.toml``) on the final
  design, 2026-12-26 (design notes 51).

2. Review table
---------------

The severity is the one given when the case was raised. Status: *fixed* (with its
figure), *open* (listed in ``signoff/pending``) or *wrong* (the figure that shows it).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, latest figure
   * - DR1
     - vref_sigma at tt near 1.0-1.1 % against the plan's 0.68 %
     - major
     - Group shares measured with the kit's ``mm_ok``; areas raised where the loops'
       speed allowed. Open: three attempts recorded (design notes, section 4).
     - mc bench, 50 samples with the SAR at each (row vref_sigma): 1.38 % over the 50 samples, 2.98 % before calibration (last CI run);
       study ``make study-mm``. Open (listed).
   * - DR2
     - tc at 125 C: collector-substrate leakage unbalanced between Q1 and Q2
     - major
     - Balance units with C = B = E = X: 224 (not 252), so that the leakage diverted
       from Q1 is paid back in the PTAT term (design notes 21).
     - tc bench at each corner (row tc): 4.3 / 31.8 / 37.3 ppm/C at tt / ss_cold / ff_hot (CI run). Fixed.
   * - DR3
     - op1's phase margin under 20 deg with a high-gain first stage
     - critical
     - PG is op1's only high-impedance node; low-gain first stage, cascoded second
       stage, Rc-Cc lag to VDD.
     - loop bench (row op1_pm): 73.0 / 68.2 / 78.2 deg at tt / ss_cold / ff_hot (CI run, extracted leaves). Fixed.
   * - DR4
     - late SAR bits repeat earlier decisions; SAR code off the DC search's
     - critical
     - Comparator against the held PG, reset at each bit, powered in CAL only; the
       tran bench prints the SAR's and the DC search's codes.
     - tran bench (rows code_err, code_err_mismatch): 1 / 0 / 1 LSB at tt / ss_cold / ff_hot, 0 on all 10 samples (last CI run). Fixed.
   * - DR5
     - ready too slow at ss_cold; SG slewed by a small tail
     - major
     - SG preset by the start-up, op2's tail from two mirror units, core-up flag
       before SETTLE (design notes 20, 23).
     - tran bench (row ready): 116.5 / 128.5 / 110.5 us at tt / ss_cold / ff_hot (CI run). Fixed.
   * - DR6
     - trim drifts with temperature on mismatched parts
     - major
     - op1's tail a PTAT copy (SG), trim unit from PG, so the correction is flat. The
       floor that the tail keeps from PG for start-up makes the trim's step at op1's
       input rise 28 % from 27 to 125 C; three attempts on it, none kept (design
       notes 52, 53).
     - tc bench on 10 mismatch samples (row tc_mismatch): 10.5 to 103.6 ppm/C on all 10 samples, four above 60 (last CI run). Open (listed).
   * - DR7
     - idd over 25 uA from the comparator's crowbar current
     - major
     - Comparator powered in CAL only.
     - tran bench at tt (row idd): 21.7 uA (CI run). Fixed.
   * - DR8
     - op2's margin in CAL unshown
     - major
     - The loop bench probes SG in normal mode and in CAL; op2_pm is the worse.
       op2's gm is cut in CAL by a degeneration resistor.
     - loop bench (row op2_pm): 52.1 / 55.9 / 54.7 deg at tt / ss_cold / ff_hot, CAL mode the worse (CI run); 35.9 to 41.5 deg under the fault; planted fault op2_rd_small. Fixed.
   * - DR9
     - op1 and op2 input range at ss_cold
     - major
     - op1 on taps at 0.45 of R2, op2 on its own at 0.62 (design notes 26).
     - line and tran benches at ss_cold (line 0.014 %, CI run). Fixed.
   * - DR10
     - whole-circuit transient stalls or overruns CI
     - minor
     - ``selft=0`` on every npn13G2; saved vectors limited; Gear with KLU and rshunt.
     - tran bench wall time (tran_run_wall_s, 151 s at tt). Fixed.
   * - R2-1
     - start-up released on W close to X, where op1 is blind
     - critical
     - The start-up acts on sensed bipolar current, proportional to its deficit.
     - startup bench, four zero states at op1 offset +-4 sigma (row startup):
       0 / 0 / 0 stuck cases. Fixed.
   * - R2-2
     - RESETTLE timed on a part with no offset
     - major
     - Counts taken from runs with op1's offset forced to +-4 sigma.
     - tran_offset bench (rows ready_offset, ready_vref_offset_hi and _lo):
       READY at 116.5 / 128.5 / 110.5 us, VREF at READY within +0.13 / -0.08 % of final, final VREF within 6.3 mV of 600 mV (CI run). Fixed.
   * - R2-3
     - op1's crossover above MP's f_T; quasi-static models hide it
     - major
     - Non-quasi-static PSP (``rfmode=1``) on MP and MN compared at tt: the margins
       rose (op1 67.3 to 72.3 deg, op2 52.3 to 59.8 deg) and the tran figures did
       not move (t_ready 110.5 us, code 31 both), so no row was added.
     - loop and tran benches at tt on a copy with ``rfmode=1`` (design notes 34).
   * - R2-4
     - no row holds VREF to 600 mV
     - major
     - Locked row vref_error; project rows vref_abs_tc and vref_abs_line (largest
       abs(VREF - 600 mV) over the calibrated sweeps, at most 12 mV).
     - tran, tc and line benches: vref_error 4.6 / 7.0 / 0.6 mV, over the tc sweep 2.4 / 10.2 / 4.0 mV, over the line sweep 2.5 / 7.1 / 4.1 mV at tt / ss_cold / ff_hot (CI run). Fixed.
   * - R2-5
     - no signal to reset the comparator at each bit
     - major
     - ``cmp_rst`` from the logic, high for one cycle at each bit's start.
     - ``tests/run.sh`` co-simulated SAR smoke (codes 23, 0, 63). Fixed.
   * - R3-1
     - CAL on an unsettled core; SAR 15 against the search's 30 at tt
     - critical
     - Start-up with proportional pull-down and SG preset, core-up flag, op2's gm cut
       in CAL; counts 30 / 1 / 2 / 50 (design notes 20).
     - tran bench: code_err and vref_error 1 LSB and 4.6 mV / 0 and 7.0 mV / 1 and 0.6 mV at tt / ss_cold / ff_hot (CI run); tran_offset bench at
       +-4 sigma: READY at 116.5 / 128.5 / 110.5 us, VREF at READY within +0.13 / -0.08 % of final, final VREF within 6.3 mV of 600 mV (CI run). Fixed.
   * - R3-2
     - limit cycle at ss_cold with the trim at 32; start-up not shown
     - critical
     - The pull-down fades to off as the sensed current reaches its threshold (a
       sixth of the working sense); the startup bench built.
     - startup bench: 0 / 0 / 0 stuck cases of 8 at tt, ss_cold, ff_hot; loop
       bench at the found code. Fixed. Crossings (final design): 0 stuck cases of 8
       at each of the three crossing corners.
   * - R3-3
     - trim range and centring unproven; one LSB 2.67 mV
     - critical
     - The SAR's codes over 50 mismatch samples spread 6.5 LSB (sigma) about a
       mean of 31.4 (the CI run before the last); op1's offset sigma is about
       0.7 mV at 0.1 mV a code.
     - tran bench codes; tran_offset bench, codes at +4 and -4 sigma: 6 and 59 at tt, 3 and 63 at ss_cold, 14 and 51 at ff_hot (CI run).
       Fixed; at ss_cold the -4 sigma case ends at code 63, the range's end.
   * - R3-4
     - DC loop gain: op2 7 dB at ff_hot; line 0.55 %, PSRR 37 dB at tt
     - major
     - op1's output cascoded on both sides, its cascode bias from a PG copy on a
       resistor, minimum-size trim switches, op2's tail cascoded, the SG preset
       switch's source held from a PG copy (design notes 37 to 40).
     - loop bench prints op1_t0_db and op2_normal_t0_db: op1 53.2 / 83.0 / 41.3 dB, op2 50.8 / 52.4 / 69.2 dB (CI run) at tt / ss_cold /
       ff_hot. op2 at least 40 dB met; op1 short of 75 dB (listed).
   * - R3-5
     - VREF droops at the hot end; box TC 50 / 132 / 174 ppm/C
     - major
     - Leakage balance 224, start-up stack replica, gate-current balance in op2
       (design notes 21); the core PMOS's gate current on PG halved and op1's
       second stage at 1:6 (design note 42).
     - tc bench: 4.3 / 31.8 / 37.3 ppm/C at tt / ss_cold / ff_hot (CI run). Fixed.
   * - R3-6
     - sigma measured on a code the part never finds
     - major
     - mc bench runs the whole circuit with the SAR at each sample; code_err on 10
       samples.
     - mc bench (rows vref_sigma, vref_sigma_uncal), tran on 10 samples
       (code_err_mismatch).
   * - R3-7
     - figures from states that did not start or settle
     - major
     - Every working point judged (200 ppm over 20 us); tran ends 30 us or more
       after READY and is judged over its last 5 us; RST_N released at 10.25 us,
       between clock edges.
     - ``tests/test_measure.py`` (settle, tran); every bench. Fixed.
   * - R3-8
     - the planted Cc fault is caught only through a missing figure
     - minor
     - Replaced by op2_rd_small: op2's CAL degeneration resistor a decade short,
       op2_pm 35.9 deg at tt under the patch (52.1 deg without), CI run.
     - ``[[fault]]`` in ``signoff/wetgap.toml``. Fixed.
   * - R3-9
     - 'timestep too small' on Q1; figures from aborted runs
     - major
     - rshunt of 1 Tohm, selft=0 in the extraction, trapezoidal DC benches, the
       search's resets from a PWL source, one rerun of a stopped SAR deck with the
       other method; every deck stops with an error when its transient ends early
       (design notes 33, 36, 41, 43); 5 fF wire loads on the flag's and op1's logic
       nets (design notes 58). Cause (design notes 59): a failed time step's retries
       start from its last Newton iterate, which the kit's PSP devices evaluate as it
       stands; at the start-up flag's edges one step spanned a rail-to-rail swing,
       the iterates ran away and PSP returned NaN. Fixed: the kit's smallest MIM
       capacitor (73 fF) on UPR, UP and UB, and breakpoints every 0.2 us from 2 to
       46 us in the DC benches' sources, so that no step spans those edges.
     - every transient bench. Scratch runs with a wrapper of the kit's PSP library
       that counts time steps that did not converge (design notes 59): the SAR
       transient's flag failed to converge on 12 of 15 samples before and on none of
       13 after the capacitor on UPR; the DC search's first 60 us failed 3 to 6 times
       a run before and on none of 6 decks after. CI run on commit faa2965: no run
       stopped in any bench. op1's logic still fails to converge at some clock edges
       of the calibration (9 to 18 steps a SAR run) and recovers each time. Fixed.
   * - R3-10
     - bench arithmetic untested; two doc folders; long headers; no wire loads
     - minor
     - ``benches/measure.py`` with ``tests/test_measure.py``; one ``doc/``; one banner
       a file; estimated wire loads in ``ip/wetgap.sp`` and the probed top.
     - ``tests/test_measure.py`` (107 cases). Fixed.
   * - R5-1
     - ss MOS, 125 C, 1.08 V: CAL with VREF 30 % low; READY's VREF 0.97 % off
     - major
     - SG's preset from a PTAT reference; preset released on one edge (design
       notes 60).
     - ``signoff/ss_hot.toml`` tran rows (CI run). Fixed.
