# Wetgap datasheet

Self-calibrating 600 mV sub-bandgap voltage reference for IHP SG13G2, 1.08 to 1.32 V,
-40 to 125 C.

## 1. Description

Wetgap is the reference behind the regulators, supervisors and ADCs of a PMIC. It is a
current-mode bandgap. Four equal PMOS sources, gated by op1's output PG, feed the
bipolar branch X, the PTAT branch Y, the sense branch W and the output resistor RF. A
subtraction mirror, gated by op2's output SG, removes 7/8 of the current that is left
after R2 in X and Y, so the npn13G2 pair runs at 1/8 of the PMOS current. This keeps
V_BE, and with it the lowest supply, small when cold. VREF is RF times the sum of a CTAT
current V_BE/R2 and a PTAT current 8·V_T·ln8/R1.

The subtraction multiplies op1's offset into VREF, so op1 is trimmed at every power-up.
A 6-bit current DAC in op1's first-stage load nulls its offset. The SAR logic waits for
the start-up circuit's core-up flag and lets the core settle. It then shorts op1's
inputs, runs op1 open loop as a comparator, and searches the code MSB first. Finally it
closes the loop, waits for the core to settle again and raises READY.

The block diagram below names the nets used in this datasheet.

```
             VDD
   ┌──────────┬──────────┬──────────┐
  MP0        MP1        MP3        MP2      equal PMOS, gate PG (op1's output)
   │X         │Y         │W         │VREF
   ├ Q1       ├ R1─YB─Q2 ├ R2w      └ RF ── VSS
   ├ R2a      ├ R2b      └ MN5
   └ MN6      └ MN7        MN5, MN6, MN7: gate SG (op2's output); MN6 = MN7 = 7/8·MN5
   Q1: 36 units + 224 leakage-balance units (C = B = E = X); Q2: 288 units
   taps on each R2: XT, YT at 0.45 (op1), YT2, WT at 0.62 (op2)
   op1: YT − XT → PG (trim DAC in its first-stage load; CAL shorts its inputs,
        opens PG and powers its comparator; CMPRST resets it at each bit)
   op2: WT − YT2 → SG (its gm cut to a quarter in CAL)
   start-up: pulls PG in proportion to the deficit of Q1's sensed current, presets
             SG, raises UP once the core conducts
   SAR (rtl/wetgap_ctrl.sv): CLK, RST_N, UP, CMP → CAL, CMPRST, TRIM[5:0], READY
```

The reference is made of the blocks below, one file each.

| Block       | Source               | Function                                                      |
|-------------|----------------------|---------------------------------------------------------------|
| bgr_core    | `ip/bgr_core.sp`     | PMOS sources, R1, R2 with taps, RF                            |
| npn_array   | `ip/npn_array.sp`    | Q1, Q2 and the leakage-balance units, common centroid (drawn) |
| sub_mirror  | `ip/sub_mirror.sp`   | MN5, MN6, MN7 as 8, 7 and 7 unit devices (drawn)              |
| op1         | `ip/op1.sp`          | two-stage amplifier, lag compensation to VDD, comparator      |
| op1_pair    | `ip/op1_pair.sp`     | op1's input pair, cross-quad (drawn)                          |
| op2         | `ip/op2.sp`          | five-transistor OTA driving SG                                |
| startup     | `ip/startup.sp`      | proportional pull-down of PG and SG, SG preset, UP flag       |
| trim_dac    | `ip/trim_dac.sp`     | 6-bit binary current DAC into op1's first-stage load          |
| wetgap      | `ip/wetgap.sp`       | analog top with estimated wire loads                          |
| wetgap_ctrl | `rtl/wetgap_ctrl.sv` | power-up sequencer and 6-bit SAR                              |

## 2. Pins

The reference is delivered as two halves placed side by side: the analog top (subcircuit
`wetgap`) and the SAR logic (module `wetgap_ctrl`). Their pins towards the rest of the
chip are listed below.

| Pin       | Direction | Level          | Description                                                                |
|-----------|-----------|----------------|----------------------------------------------------------------------------|
| VDD       | supply    | 1.08 to 1.32 V | supply of both halves                                                      |
| VSS       | supply    | 0 V            | ground                                                                     |
| VREF      | output    | 600 mV         | unbuffered reference, source resistance about RF (230 kohm)        |
| CLK       | input     | logic          | 1 MHz clock                                                                |
| RST_N     | input     | logic          | active-low reset, asserted asynchronously, whose release starts a calibration |
| READY     | output    | logic          | high once the calibration is done and VREF has settled                     |
| TRIM[5:0] | output    | logic          | the calibrated code, for read-back                                         |

The two halves are joined by the nets below, which stay inside the reference. The logic's
port names are given in parentheses.

| Net              | From       | To         | Function                                                            |
|------------------|------------|------------|---------------------------------------------------------------------|
| UP (core_up)     | analog top | logic      | high once the core conducts, synchronised in two stages by the logic          |
| CMP (cmp)        | analog top | logic      | op1's comparator decision during CAL                                |
| CAL (cal)        | logic      | analog top | shorts op1's inputs, opens PG, powers the comparator, cuts op2's gm |
| CMPRST (cmp_rst) | logic      | analog top | resets the comparator, one cycle at each bit                        |
| T5..T0 (trim)    | logic      | analog top | trim DAC code (32 adds no correction)                           |

## 3. Operating conditions

The reference is specified, and its benches run, under the conditions below (the Wetgap
specification and its signoff configuration).

| Parameter                         |  Min | Typ |  Max | Unit |
|-----------------------------------|-----:|----:|-----:|------|
| Supply VDD                        | 1.08 | 1.2 | 1.32 | V    |
| Supply ramp at power-up (benches) |      |  10 |      | us   |
| Temperature                       |  -40 |  27 |  125 | C    |
| VREF load capacitance             |      |   5 |      | pF   |
| VREF DC load current              |      |   0 |      | uA   |
| Clock frequency                   |      |   1 |      | MHz  |
| Clock and control edges (benches) |      |   5 |      | ns   |

VREF carries no DC load: a current drawn from it flows through RF's 230 kohm and
moves VREF by 0.23 mV a nA. A load that draws current needs a buffer.

Figures are given at the three corners below. Slow and cold at the low supply covers
headroom, start-up and settling. Fast and hot at the high supply covers leakage, low V_BE
and stability.

| Corner  | MOS | VDD (V) | Temperature (C) | Resistors, capacitors, HBT |
|---------|-----|--------:|----------------:|----------------------------|
| tt      | tt  |    1.20 |              27 | typical                    |
| ss_cold | ss  |    1.08 |             -40 | wcs                        |
| ff_hot  | ff  |    1.32 |             125 | bcs                        |

## 4. Electrical characteristics

Every figure below was made by signoff from the project's benches, with the SAR
co-simulated in ngspice wherever a row needs the whole circuit. Signoff's values.csv
names every figure of this run *schematic*. In each of these runs the three drawn leaves (npn_array,
sub_mirror, op1_pair) were simulated from their extraction, and op2, the start-up circuit
and the trim DAC from their schematics (each run's cell netlist). Rows sar_bench and
reset_x come from Icarus runs of the logic, and the flow rows from OpenROAD and KLayout.
Row model_match compares the real-number model's VREF with the whole circuit's, and row
trim_dnl comes from op1's block run in the model bench; values.csv calls both
*schematic* after the netlists of the bench's transistor runs. Rows tc, tc_typical,
line_reg and psrr hold the circuit at the code that the DC trim search finds at each
corner, not at the code of the part's own SAR. The two can differ by one code
(section 6), and the temperature coefficient grows with the code's distance from 32
(section 10), so a part calibrated by its SAR can show a larger typical TC than row
tc_typical. The table is generated by `doc/datasheet_tables.py` (`make datasheet`)
from the run's values.csv.

<!-- results: generated by doc/datasheet_tables.py from the CI run on commit faa2965, 2026-12-26 -->
The table below holds signoff's figures from the CI run on commit faa2965, 2026-12-26 (its values.csv). Each row has one figure a corner and the netlist that values.csv names. A dash marks a corner outside the row's definition. A row that every mismatch sample must hold gives its worst sample, with the number of samples that gave a figure.

| Row                  | Parameter                                                                                                          | Limit                          |                  tt |  ss_cold |    ff_hot | Unit  | Netlist    |
|----------------------|--------------------------------------------------------------------------------------------------------------------|--------------------------------|--------------------:|---------:|----------:|-------|------------|
| tc                   | Box-method temperature coefficient, -40 to 125 C at 1.2 V, calibrated at power-up                                  | at most 60                     |               4.279 |     31.8 |     37.26 | ppm/C | schematic  |
| vref_sigma           | VREF sigma/mean after calibration, fixed-seed mismatch, typical corner                                             | sigma/mean, at most 0.008      |             0.01379 |        — |         — |       | schematic  |
| line_reg             | Line regulation, supply 1.08 to 1.32 V, as a share of VREF                                                         | at most 0.3                    |             0.05118 |  0.01387 |   0.09971 | %     | schematic  |
| psrr                 | DC power-supply rejection                                                                                          | at least 45                    |               58.11 |    74.01 |     59.25 | dB    | schematic  |
| op1_pm               | Phase margin of the op1 loop (bandgap core closed)                                                                 | at least 50                    |                  73 |    68.22 |     78.22 | deg   | schematic  |
| op2_pm               | Phase margin of the op2 loop (subtraction mirror), shown for each feedback amplifier                               | at least 45                    |               52.09 |    55.92 |     54.74 | deg   | schematic  |
| ready                | READY high with VREF within 0.5% of final, from the end of a 10 us supply ramp; whole circuit, SAR co-simulated    | at most 150                    |               116.5 |    129.5 |     110.5 | us    | schematic  |
| ready_typical        | READY high with VREF within 0.5% of final, from the ramp's end, at typical                                         | at most 150                    |               116.5 |        — |         — | us    | schematic  |
| vref_error           | Distance of VREF from 600 mV after start-up and calibration, whole circuit with the SAR co-simulated               | at most 12                     |               4.551 |    6.987 |    0.5736 | mV    | schematic  |
| startup              | Start-up from every zero state of the core with op1's offset at +4 and -4 sigma: cases that miss the working point | at most 0                      |                   0 |        0 |         0 |       | schematic  |
| idd                  | Supply current after READY, typical, 1.2 V, 27 C                                                                   | at most 25                     |               21.66 |        — |         — | uA    | schematic  |
| model_match          | Real-number model against transistor VREF at -40, 27 and 125 C                                                     | at most 2                      |           8.098e-05 |  0.01973 | 5.786e-05 | mV    | schematic  |
| sar_bench            | Self-checking SAR bench around the model: failed checks                                                            | at most 0                      |                   0 |        — |         — |       | configured |
| reset_x              | Outputs unknown after reset, Icarus                                                                                | at most 0                      |                   0 |        — |         — |       | configured |
| flow_route           | Routing and DRC violations after the stock OpenROAD flow                                                           | at most 0                      |                   0 |        — |         — |       | configured |
| flow_setup           | Worst setup slack, slow and fast corners, 5% derate                                                                | at least 0                     |               19.63 |        — |         — | ns    | configured |
| flow_hold            | Worst hold slack, slow and fast corners, 5% derate                                                                 | at least 0                     |              0.1294 |        — |         — | ns    | configured |
| vref_sigma_uncal     | VREF sigma/mean before calibration (trim code at mid-scale), reported                                              | sigma/mean, reported (stretch) |             0.02976 |        — |         — |       | schematic  |
| noise                | Integrated output noise, 0.1 Hz to 100 kHz, from .noise                                                            | at most 150 (stretch)          |               680.3 |      671 |     682.6 | uV    | schematic  |
| tc_typical           | Temperature coefficient at typical, stretch                                                                        | at most 30 (stretch)           |               4.279 |        — |         — | ppm/C | schematic  |
| code_err             | SAR code against the DC trim search, whole circuit in transient (DR4)                                              | at most 1                      |                   1 |        0 |         1 | LSB   | schematic  |
| code_err_mismatch    | SAR code against the DC trim search on mismatch samples (DR4)                                                      | at most 1                      |     0 (worst of 10) |        — |         — | LSB   | schematic  |
| ready_vref           | VREF against its final value at READY's rising edge, whole circuit with the SAR                                    | -0.5 to 0.5                    |            -0.03195 | -0.01372 | -0.004562 | %     | schematic  |
| ready_offset         | READY time with op1's offset forced to +4 and -4 sigma, the later of the two                                       | at most 150                    |               116.5 |    129.5 |     110.5 | us    | schematic  |
| ready_vref_offset_hi | VREF against its final value at READY's rising edge, op1's offset at +-4 sigma, the higher                         | at most 0.5                    |              0.1342 |   0.1163 |   0.04832 | %     | schematic  |
| ready_vref_offset_lo | VREF against its final value at READY's rising edge, op1's offset at +-4 sigma, the lower                          | at least -0.5                  |            -0.08069 | -0.02707 |  -0.01573 | %     | schematic  |
| vref_error_offset    | Distance of the final VREF from 600 mV, op1's offset at +-4 sigma, the larger                                      | at most 12                     |               1.865 |      3.6 |     6.289 | mV    | schematic  |
| vref_abs_tc          | largest \|VREF - 600 mV\| over the calibrated temperature sweep, -40 to 125 C at 1.2 V                             | at most 12                     |               2.421 |    10.22 |     3.992 | mV    | schematic  |
| vref_abs_line        | largest \|VREF - 600 mV\| over the calibrated supply sweep, 1.08 to 1.32 V                                         | at most 12                     |               2.539 |    7.071 |     4.112 | mV    | schematic  |
| tc_mismatch          | Box-method TC on mismatch samples at typical, calibrated (DR6)                                                     | at most 60                     | 103.6 (worst of 10) |        — |         — | ppm/C | schematic  |
| trim_dnl             | Trim DAC's worst DNL, op1's output current at every code (model bench's block run)                                 | at most 0.5                    |            0.003957 | 0.001652 |   0.08501 | LSB   | schematic  |
<!-- end results -->

The supply current is specified at tt alone. The tran bench prints it at every corner:
18.5 uA at ss_cold and 26.5 uA at ff_hot, after READY (the CI run on commit faa2965,
2026-12-26).

The calibrated VREF over temperature at 1.2 V is plotted below for each corner (tc
bench, same run, `doc/vref_vs_temp.png` made by `doc/plot_datasheet.py`).

![VREF against temperature](vref_vs_temp.png)

## 5. Offset and spread before and after calibration

The calibration nulls op1's offset alone. The rest of the core's mismatch passes to
VREF, and the subtraction multiplies the mirrors' mismatch seven to eight times. With
op1's mismatch turned off (ideal calibration, 10 samples a group at tt) the groups'
shares of sigma/mean are 0.79 % for the subtraction mirror, 0.52 % each for the PMOS
sources and the npn array, 0.42 % for op2 and 0.38 % for the resistors, 1.23 % together
(design notes, section 4).

The mc bench runs the whole circuit with the SAR at each fixed-seed mismatch sample. It
prints VREF at CAL's rise (trim at code 32, before calibration), the final VREF and the
SAR's code. The tables below are generated by `doc/datasheet_tables.py` from its sample
folders.

<!-- mismatch: generated by doc/datasheet_tables.py from the CI run on commit faa2965, 2026-12-26 -->
In the CI run on commit faa2965, 2026-12-26 the mc bench ran 50 mismatch samples at tt. Of them, 50 gave VREF before calibration (at CAL's rise, code 32), VREF after calibration and the SAR's code, every sample. Sigma is the samples' standard deviation (n - 1).

| VREF           | Before calibration | After calibration |
|----------------|-------------------:|------------------:|
| mean (mV)      |              615.3 |             603.7 |
| sigma (mV)     |              18.31 |              8.33 |
| sigma/mean (%) |               2.98 |              1.38 |
| lowest (mV)    |              575.0 |             583.2 |
| highest (mV)   |              659.2 |             620.8 |

The SAR's codes over the same samples give op1's offset spread, at 106.6 uV a code at op1's input. The step a code at VREF is fitted over the samples, as VREF before less after calibration against the code's distance from 32.

| Figure                         |     Value |
|--------------------------------|----------:|
| SAR code, mean (LSB)           |     31.42 |
| SAR code, sigma (LSB)          |      6.48 |
| SAR code, lowest and highest   | 20 and 46 |
| op1's input offset, sigma (mV) |     0.691 |
| VREF step a code, fitted (mV)  |      2.67 |
<!-- end mismatch -->

The specification's limit on VREF's sigma after calibration is 0.8 %, so this row is
unmet (section 10). The value before calibration is reported and has no limit.

One trim LSB is 0.107 mV at op1's input and 2.16 mV at VREF at tt, 1.88 mV at ss_cold
and 3.28 mV at ff_hot (model bench, same run). The step fitted over the samples above
is larger, and VREF before calibration averages about 12 mV above the calibrated VREF
although the mean code is within one LSB of 32. Both come from the instant at which the
figure before calibration is taken: VREF at CAL's rise has not settled, and the tran
bench puts it 1.9 % above the final VREF at tt (vref_cal_err_pct, same run). The figure
before calibration therefore holds that settling error as well as the offsets. The model
records (`doc/model-records.md`), which carry op1's offset alone, give 2.43 % at code 32
and 0.10 % after calibration at tt.

VREF before and after calibration over the samples is plotted below
(`doc/vref_mc.png`). The SAR's codes are plotted after it (`doc/code_hist.png`). Both are
made by `doc/plot_datasheet.py` from the same run, and each names the samples that gave
no figure.

![VREF before and after calibration](vref_mc.png)

![SAR code histogram](code_hist.png)

## 6. Start-up and calibration timing

The logic counts cycles of the 1 MHz clock. Its phases are listed below.

| Phase    | Length                                                          | At 1 MHz        |
|----------|-----------------------------------------------------------------|-----------------|
| reset    | RST_N's release through two synchroniser stages, then one cycle | 3 us            |
| wait     | until UP, through its two synchroniser stages, is high          | set by the core |
| settle   | 30 cycles with UP high (UP falling returns to wait)             | 30 us           |
| CAL      | 6 bits MSB first, each 1 reset and 2 decide cycles              | 18 us           |
| resettle | 50 cycles, loop closed at the found code                        | 50 us           |
| ready    | READY high until the next reset                                 |                 |

From CAL's rise to READY the logic takes 68 us at any corner. The time to CAL's rise is
set by the supply ramp and the core's start-up. The tran bench's figures at each corner,
measured from the end of the 10 us supply ramp with RST_N released at 10.25 us, are
listed below (the CI run on commit faa2965, 2026-12-26). The DC trim search is the same
circuit's static search for the code that nulls op1's offset.

| Corner  | CAL rises (us) | READY (us) | SAR code | DC search's code |
|---------|---------------:|-----------:|---------:|-----------------:|
| tt      |           48.5 |      116.5 |       31 |               32 |
| ss_cold |           61.5 |      129.5 |       31 |               31 |
| ff_hot  |           42.5 |      110.5 |       31 |               32 |

With op1's offset forced to +4 and -4 sigma (0.7 mV a sigma) the SAR finds codes 6 and 59
at tt, 3 and 63 at ss_cold and 14 and 51 at ff_hot, and READY comes at the same times
(tran_offset bench, same run). At ss_cold the -4 sigma case ends at code 63, the end of
the range. VREF at READY's rising edge is within 0.5 % of its final value in every case
(rows ready_vref, ready_vref_offset_hi and ready_vref_offset_lo in section 4).

Start-up and calibration at tt are plotted below (tran bench, same run,
`doc/startup_tt.png` made by `doc/plot_datasheet.py`).

![Start-up and calibration at tt](startup_tt.png)

## 7. Noise

The output noise is an estimate from ngspice's `.noise` at the working point of the
calibrated core (the DC trim search's code, CAL low, the comparator off). ngspice has no
periodic noise analysis and its devices are silent in transient. The noise of the
clocked logic and of the calibration is therefore not included. The integrated noise from 0.1 Hz to 100 kHz is row noise in
section 4. It misses the specification's stretch goal of 150 uV rms (section 10).

The output noise density at each decade is listed below (noise bench, the CI run on
commit faa2965, 2026-12-26).

| Frequency (Hz)            | 0.1 |   1 |   10 |  100 |   1k |  10k |  100k |
|---------------------------|----:|----:|-----:|-----:|-----:|-----:|------:|
| tt, density (uV/√Hz)      | 367 | 116 | 36.8 | 12.2 | 5.19 | 3.66 | 0.393 |
| ss_cold, density (uV/√Hz) | 353 | 112 | 35.4 | 11.7 | 4.97 | 3.55 | 0.362 |
| ff_hot, density (uV/√Hz)  | 404 | 128 | 40.6 | 13.4 | 5.73 | 3.59 | 0.467 |

## 8. Layout of the core

The core's three matching-critical leaves are drawn by `layout/core.py` (klayout.db) and
shown below (`doc/core_layout.png`, made by `layout/plot_core.py`). The rest of the
reference is simulated from its schematics with estimated wire loads on the nets between
blocks.

![Drawn leaves of the core](core_layout.png)

The leaves are listed below with their sign-off in `signoff/core.toml` (the CI run on
commit faa2965, 2026-12-26). Each is clean in DRC, matches its schematic in LVS, and
holds one row, simulated from its extracted netlist at the three corners.

| Leaf       | Drawing                                                       | Area (um²) | LVS devices | Row, limit                  | tt / ss_cold / ff_hot    |
|------------|---------------------------------------------------------------|-----------:|------------:|-----------------------------|--------------------------|
| npn_array  | Q1 36, Q2 288, 224 balance units, common centroid, dummy ring |      36376 |         548 | ΔV_BE at 27 C, 50 to 60 mV  | 55.09 / 54.48 / 56.38 mV |
| sub_mirror | 8 + 7 + 7 units of 3u/100u, interdigitated, end dummies       |      12892 |          22 | MN6/MN5, 0.8706 to 0.8794   | 0.8750 / 0.8750 / 0.8750 |
| op1_pair   | 20u/2u halves, cross-quad                                     |       1408 |           4 | input offset, at most 50 uV | 0.030 / 0.030 / 0.040 uV |

Two of the kit's rules are also measured by the project's own script (`layout/rules.py`,
`make layout-rules`): the substrate-tie distance (LU.b) and the spacing beside wide
metal.

## 9. SAR logic and real-number model

The SAR logic is synthesisable SystemVerilog. In the benches it runs in ngspice through
d_cosim (Icarus), with its inputs and outputs bridged at the corner's supply. Its own
self-checking bench (`tb/sar_tb.sv`, row sar_bench) runs it around the real-number model:
op1 offsets across and beyond the trim range in both signs, READY's and CAL's cycle counts,
RST_N pulsed at every phase, a recalibration onto the same code, core-up falling during
the settle count, and the comparator reset before each bit. The reset test
(`tb/reset_tb.sv`, row reset_x) starts the logic from an unknown state and counts unknown
output bits on every clock edge after reset. The logic goes through the kit's stock
OpenROAD flow by one script (`flow/run.sh`, `make flow`): a 1 MHz clock, the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners one at a time, a 5 % derate, then the
kit's minimal KLayout deck without its density rules (the bare block holds no fill).
Rows flow_route, flow_setup and flow_hold in section 4 hold its routing violations and
its worst setup and hold slacks.

The real-number model (`model/wetgap_model.sv`) gives VREF against temperature, supply,
trim code and op1's offset from the core's equations, listed below with where each
parameter comes from. The model bench (`benches/model.sh`) makes the block runs at each
corner, fits the parameters, runs the model with the SAR logic and compares it with the
whole circuit calibrated by the DC trim search at the corner and run from rest at -40, 27
and 125 C.

| Term                  | Equation                                        | Parameters from                                                  |
|-----------------------|-------------------------------------------------|------------------------------------------------------------------|
| Q1's V_BE             | vg0 (1 − T/T0) + vbe0 T/T0 − (eta − 1) V_T ln(T/T0) | V(X) of the top at code 32, -40, 27, 125 C                   |
| CTAT, PTAT currents   | V_BE/R2, V_T ln8/R1                             | R2 drawn; R1 fitted through the three runs                       |
| subtraction           | I_core = I_CTAT + I_PTAT/(1 − 7/8)              | the architecture's 7/8                                           |
| VREF at zero offset   | RF I_core + v_sys + v_sys2 (T − T0)²            | RF/R2 drawn; v_sys, v_sys2 through the three runs                |
| op1's offset x        | + g_os(T) x + h_os(T) x²                        | codes 20, 32 and 44 at each temperature                          |
| trim                  | x = vos + v_lsb (Σ w_k b_k − 32)                | op1 alone at every code (its current into O2 in CAL)             |
| comparator            | CMP high while op1 sinks current from O2        | the same run: v_cal, and gm1 from ±0.25 mV at its inputs         |
| supply                | + k_line (VDD − VDD0)                           | code 20 at VDD ± 0.06 V                                          |
| timing                | core up t_up after 90 % of VDD; VREF settles with tau_up, after CAL with tau_cal | the top's runs from rest and its code step |

VREF is second order in op1's offset because op1's tail follows the bipolar current,
so the trim's step at op1's input grows as VREF falls (design notes). Row model_match
holds the model against the transistors, and row trim_dnl the trim DAC's worst DNL from
op1's current at every code. Where the model's SAR ends on code 32, one of the block
runs' codes, the comparison tests its comparator and its code decision, and its
temperature equations only at the temperatures that the fit passes through; where it
ends elsewhere it also tests the interpolation between codes.
In the CI run on commit faa2965 the model's SAR ended on the calibrated circuit's code
at every corner (32 / 31 / 32 at tt / ss_cold / ff_hot), and the model met the circuit
within 0.08 uV, 19.7 uV and 0.06 uV over the three temperatures. The model's READY
times were 116.5 / 129.5 / 110.5 us, within 0.01 us of the tran bench's transistor runs
(same run).

Records too long for CI run through the model as make targets (`make model-records`,
`doc/model-records.md`): the full trim-code sweep at three temperatures, a calibration
at each of 161 op1 offsets from -8 to +8 sigma, and 1000 fixed-seed draws of op1's
offset. They carry op1's offset alone, so their spread after calibration is not the
vref_sigma row's figure.

## 10. Unmet and pending figures

The figures below are unmet or not judged. Each stands in the project's pending list
with its reason. Every part of the specification is built, and the rows of the model,
the SAR bench, the reset test and the flow are met (section 4).

| Item                              | State |
|-----------------------------------|-------|
| vref_sigma                        | Unmet. 1.38 % after calibration over the 50 samples, against the specification's 0.8 %, and 2.98 % before calibration (section 5). Three attempts are recorded in the design notes (section 4). With an offset trim alone the row looks out of reach in this architecture. |
| tc_mismatch                       | Unmet. 10.5 to 103.6 ppm/C on the 10 mismatch samples, four of them above 60 ppm/C. The trim's step at op1's input rises 28 % from 27 to 125 C, so a part calibrated at 27 C drifts in proportion to its code's distance from 32. Three attempts on the trim's temperature law are recorded in the design notes; none was kept. |
| op1 loop gain                     | Open. op1's loop gain at 1 Hz is 53.2 / 83.0 / 41.3 dB at tt / ss_cold / ff_hot, short of the 75 dB planned at tt and ff_hot. No row judges it, and line regulation and PSRR are met at every corner. |
| noise                             | Stretch goal unmet. 671 to 683 uV over 0.1 Hz to 100 kHz, against 150 uV. The subtraction multiplies the mirrors' noise, and the noise has not been worked on. |

The specification asks for the temperature coefficient, line regulation, PSRR and op1's
phase margin on the extracted circuit. Only the core's three leaves are drawn, so these
figures come from the schematic with those leaves extracted. The pending list holds
this item (extracted_rows), and the flow's density waiver (flow_density).
