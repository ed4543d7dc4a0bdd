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

The table below is signoff's own (`spec/table.md`) from RUN_NAME. Figures at
ss_cold and ff_hot and on mismatch samples are included; drawn leaves (npn_array,
sub_mirror, op1_pair) are simulated from their extraction where a row says so.
Every open item is in `signoff/pending` with its reason; the design notes
(`doc/design-notes.md`) hold the attempts behind each open row, and the review
table (`doc/design_review.rst`) the test or run behind each review case.

RESULTS_TABLE

Plots from that run (made by `doc/plot_datasheet.py`): `doc/startup_tt.png` (start-up
and calibration at tt) and `doc/vref_vs_temp.png` (calibrated VREF against
temperature at the three corners). The drawn core is in `doc/core_layout.png`.

## 2. Commands

    make demo     # the main job: start-up and calibration at typical (tt, 1.2 V, 27 C);
                  # prints VREF, READY time and code, writes build/demo/wetgap_demo.png
    make test     # the tests, as CI runs them (.ci/run): signoff on every configuration
                  # in signoff/, the project's own checks, the pending list

CI (`.ci/run` on a clean clone, empty HOME, 8 cores): about 18 minutes (1085 s for the
tests on 2026-12-25), most of it the mismatch and corner runs of the DC benches.

Also `make sim BENCH=tc CORNER=tt` (one bench at one corner), `make study` and
`make study-mm` (the study runs behind the sizes), `make crossings` (the ranges'
crossing corners); their results are in the design notes.

The project needs the sign-off command `signoff` on the machine, besides ngspice 45
with its d_cosim and Icarus, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only
`SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means
every failing item is listed, with its reason, in `signoff/pending`.

## 3. Layout of the repository

`ip/` SPICE blocks · `rtl/` SystemVerilog · `benches/` ngspice decks · `tb/` logic
build and smoke bench · `layout/` the core's drawing script and rule script ·
`signoff/` configurations and `pending` · `doc/` design notes, review table, plots ·
`tests/` test runner, measurement tests, cases, fault patches · `Makefile` · `.ci/run`.
