# Wetgap

Wetgap is a self-calibrating 600 mV sub-bandgap voltage reference for IHP SG13G2
(1.08–1.32 V, -40–125 C): the one reference behind every regulator, supervisor and
ADC of a PMIC. A current-mode bandgap subtracts 7/8 of its core current before the
npn13G2 pair, so the bipolars run at 1/8 of the PMOS source current; op1 is trimmed
at power-up by a 6-bit SAR (SystemVerilog, co-simulated in ngspice) that nulls its
offset, then the loop closes and READY rises.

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
   SAR (rtl/wetgap_ctrl.sv in d_cosim): CLK, RST_N, UP, CMP → CAL, CMPRST, TRIM[5:0], READY
```

## 1. Results

The table below is signoff's own (`spec/table.md`) from `signoff run signoff/wetgap.toml`
inside `.ci/run` on a clean clone of commit faa2965, 2026-12-26 (later commits changed
the datasheet's table script, its tests and the documents). Figures at ss_cold
and ff_hot and on mismatch samples are included; drawn leaves (npn_array, sub_mirror,
op1_pair) are simulated from their extraction. The same run's `signoff run
signoff/core.toml` passed (DRC, LVS and one row of each drawn leaf), and the three
planted faults (op2_rd_small, trim_msb_16, sar_polarity) were each caught through their
row's figure. No run stopped in it: the start-up flag's edges no longer fall within one
time step (design notes 59). Every open item is in `signoff/pending` with its reason; the
datasheet (`doc/datasheet.md`) states every figure with its corner and run, the design
notes (`doc/design-notes.md`) hold the attempts behind each open row, and the review
table (`doc/design_review.rst`) the test or run behind each review case. Rows tc,
tc_typical, line_reg and psrr hold the circuit at the code of the DC trim search at
each corner, which can differ from the code of the part's own SAR by one (datasheet,
section 6); the temperature coefficient grows with the code's distance from 32
(datasheet, section 10), so a part calibrated by its SAR can show a larger typical TC
than row tc_typical.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Box-method temperature coefficient, -40 to 125 C at 1.2 V, calibrated at power-up | at most 60 | 37.255 | ppm/C | ff_hot vdd=1.2 | 4.2794 | 37.255 | met on the schematic |
| VREF sigma/mean after calibration, fixed-seed mismatch, typical corner | at most 0.008 | 0.013792 |  | tt, sigma/mean of 50 samples | 0.013792 | 0.013792 | missed on the schematic |
| Line regulation, supply 1.08 to 1.32 V, as a share of VREF | at most 0.3 | 0.099705 | % | ff_hot | 0.013866 | 0.099705 | met on the schematic |
| DC power-supply rejection | at least 45 | 58.113 | dB | tt | 58.113 | 74.011 | met on the schematic |
| Phase margin of the op1 loop (bandgap core closed) | at least 50 | 68.219 | deg | ss_cold | 68.219 | 78.221 | met on the schematic |
| Phase margin of the op2 loop (subtraction mirror), shown for each feedback amplifier | at least 45 | 52.094 | deg | tt | 52.094 | 55.923 | met on the schematic |
| READY high with VREF within 0.5% of final, from the end of a 10 us supply ramp; whole circuit, SAR co-simulated | at most 150 | 129.51 | us | ss_cold | 110.51 | 129.51 | met on the schematic |
| READY high with VREF within 0.5% of final, from the ramp's end, at typical | at most 150 | 116.51 | us | tt | 116.51 | 116.51 | met on the schematic |
| Distance of VREF from 600 mV after start-up and calibration, whole circuit with the SAR co-simulated | at most 12 | 6.9867 | mV | ss_cold | 0.5736 | 6.9867 | met on the schematic |
| Start-up from every zero state of the core with op1's offset at +4 and -4 sigma: cases that miss the working point | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current after READY, typical, 1.2 V, 27 C | at most 25 | 21.661 | uA | tt | 21.661 | 21.661 | met on the schematic |
| Real-number model against transistor VREF at -40, 27 and 125 C | at most 2 | 0.019734 | mV | ss_cold | 5.7861e-05 | 0.019734 | met on the schematic |
| Self-checking SAR bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 19.635 | ns | tt | 19.635 | 19.635 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1294 | ns | tt | 0.1294 | 0.1294 | met |
| VREF sigma/mean before calibration (trim code at mid-scale), reported | no limit | 0.029757 |  | tt, sigma/mean of 50 samples | 0.029757 | 0.029757 | measured on the schematic (stretch) |
| Integrated output noise, 0.1 Hz to 100 kHz, from .noise | at most 150 | 682.63 | uV | ff_hot | 671.01 | 682.63 | missed on the schematic (stretch) |
| Temperature coefficient at typical, stretch | at most 30 | 4.2794 | ppm/C | tt vdd=1.2 | 4.2794 | 4.2794 | met on the schematic (stretch) |
| SAR code against the DC trim search, whole circuit in transient (DR4) | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| SAR code against the DC trim search on mismatch samples (DR4) | at most 1 | 0 | LSB | tt sample 1 | 0 | 0 | met on the schematic |
| VREF against its final value at READY's rising edge, whole circuit with the SAR | at least -0.5, at most 0.5 | -0.031953 | % | tt | -0.031953 | -0.004562 | met on the schematic |
| READY time with op1's offset forced to +4 and -4 sigma, the later of the two | at most 150 | 129.51 | us | ss_cold | 110.51 | 129.51 | met on the schematic |
| VREF against its final value at READY's rising edge, op1's offset at +-4 sigma, the higher | at most 0.5 | 0.13416 | % | tt | 0.048318 | 0.13416 | met on the schematic |
| VREF against its final value at READY's rising edge, op1's offset at +-4 sigma, the lower | at least -0.5 | -0.080691 | % | tt | -0.080691 | -0.015727 | met on the schematic |
| Distance of the final VREF from 600 mV, op1's offset at +-4 sigma, the larger | at most 12 | 6.2894 | mV | ff_hot | 1.8649 | 6.2894 | met on the schematic |
| largest \|VREF - 600 mV\| over the calibrated temperature sweep, -40 to 125 C at 1.2 V | at most 12 | 10.216 | mV | ss_cold vdd=1.2 | 2.4215 | 10.216 | met on the schematic |
| largest \|VREF - 600 mV\| over the calibrated supply sweep, 1.08 to 1.32 V | at most 12 | 7.0707 | mV | ss_cold | 2.5387 | 7.0707 | met on the schematic |
| Box-method TC on mismatch samples at typical, calibrated (DR6) | at most 60 | 103.56 | ppm/C | tt vdd=1.2 sample 9 | 10.472 | 103.56 | missed on the schematic |
| Trim DAC's worst DNL, op1's output current at every code (model bench's block run) | at most 0.5 | 0.085009 | LSB | ff_hot | 0.0016522 | 0.085009 | met on the schematic |

Plots from that run (made by `doc/plot_datasheet.py`): `doc/startup_tt.png` (start-up
and calibration at tt), `doc/vref_vs_temp.png` (calibrated VREF against temperature at
the three corners), `doc/vref_mc.png` and `doc/code_hist.png` (VREF before and after
calibration and the SAR's codes over the 50 mismatch samples). The drawn core is in
`doc/core_layout.png`.

## 2. Commands

    make demo     # the main job: start-up and calibration at typical (tt, 1.2 V, 27 C);
                  # prints VREF, READY time and code, writes build/demo/wetgap_demo.png
    make test     # the tests, as CI runs them (.ci/run): signoff on every configuration
                  # in signoff/, the project's own checks, the pending list

CI (`.ci/run` on a clean clone, empty HOME, 8 cores): about 68 minutes (4073 s for the
tests on commit faa2965, 15 passed, 0 failed), most of it the mismatch runs (50 mc
samples, 10 tran and 10 tc samples), the corner runs of the DC and model benches, and
the planted faults' reruns. The DC benches' step limit while the start-up flag switches
(design notes 59) costs about 1.3 to 2 times a run from rest; before it, CI took 43 to
45 minutes.

Also `make sim BENCH=tc CORNER=tt` (one bench at one corner), `make study` and
`make study-mm` (the study runs behind the sizes), `make crossings` (the ranges'
crossing corners); their results are in the design notes. `make sar-tb` and
`make reset-tb` run the SAR logic's own benches in Icarus, `make flow` takes the
logic through the kit's stock OpenROAD flow (about a minute on two threads, in
`build/flow`), `make model-records` runs the long records through the real-number
model (`doc/model-records.md`, recorded on the model bench's parameter sets of the CI run
on commit ecf022a), and `make datasheet` rebuilds the datasheet's tables and plots from a
signoff run.

The project needs the sign-off command `signoff` on the machine, besides ngspice 45
with its d_cosim, Icarus 13, Yosys, OpenROAD with the ORFS flow under `$FLOW_HOME`,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only
`SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means
every failing item is listed, with its reason, in `signoff/pending`.

## 3. Layout of the repository

`ip/` SPICE blocks · `rtl/` SystemVerilog · `model/` the real-number model, its
harness and records · `benches/` ngspice decks and command benches · `tb/` the SAR
logic's benches and the d_cosim build · `flow/` the logic's OpenROAD flow,
constraints and report reader · `layout/` the core's drawing script and rule script ·
`signoff/` configurations and `pending` · `doc/` datasheet, design notes, review
table, plots · `tests/` test runner, measurement tests, cases, fault patches ·
`Makefile` · `.ci/run`.
