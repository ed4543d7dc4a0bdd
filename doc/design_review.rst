.. ============================================================================
.. design_review.rst -- Wetgap review table
.. ============================================================================

Wetgap design review
====================

1. Scope
--------

The plan was reviewed before any circuit existed (DR1 to DR10), a second review of
the plan added five cases (R2-1 to R2-5), and the first release was reviewed by
reading its netlists, benches and run folders (R3-1 to R3-10). The table below keeps
every case: the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with its latest figure.

Runs named in the table:

- *bench runs*: ``signoff sim signoff/wetgap.toml BENCH --corner C`` on the
  schematic netlists, one bench and one corner a run, 2026-12-25.
- *CI run*: ``signoff run signoff/wetgap.toml`` inside ``.ci/run`` on a clean clone
  (extracted leaves where drawn), 2026-12-25; its table is the README's.
- *crossings*: ``make crossings`` (``benches/study/crossings.toml``), 2026-12-25.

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
     - mc bench, 50 samples with the SAR at each (row vref_sigma); study
       ``make study-mm``. Open.
   * - DR2
     - tc at 125 C: collector-substrate leakage unbalanced between Q1 and Q2
     - major
     - Balance units with C = B = E = X: 224 (not 252), so that the leakage diverted
       from Q1 is paid back in the PTAT term (design notes 21).
     - tc bench at each corner (row tc). Fixed at tt and ss_cold; ff_hot open
       (section 4).
   * - DR3
     - op1's phase margin under 20 deg with a high-gain first stage
     - critical
     - PG is op1's only high-impedance node; low-gain first stage, cascoded second
       stage, Rc-Cc lag to VDD.
     - loop bench (row op1_pm). Fixed.
   * - DR4
     - late SAR bits repeat earlier decisions; SAR code off the DC search's
     - critical
     - Comparator against the held PG, reset at each bit, powered in CAL only; the
       tran bench prints the SAR's and the DC search's codes.
     - tran bench (rows code_err, code_err_mismatch). Fixed at every corner.
   * - DR5
     - ready too slow at ss_cold; SG slewed by a small tail
     - major
     - SG preset by the start-up, op2's tail from two mirror units, core-up flag
       before SETTLE (design notes 20, 23).
     - tran bench (row ready). Fixed.
   * - DR6
     - trim drifts with temperature on mismatched parts
     - major
     - op1's tail a PTAT copy (SG), trim unit from PG, so the correction is flat.
     - tc bench on 10 mismatch samples (row tc_mismatch).
   * - DR7
     - idd over 25 uA from the comparator's crowbar current
     - major
     - Comparator powered in CAL only.
     - tran bench at tt (row idd). Fixed.
   * - DR8
     - op2's margin in CAL unshown
     - major
     - The loop bench probes SG in normal mode and in CAL; op2_pm is the worse.
       op2's gm is cut in CAL by a degeneration resistor.
     - loop bench (row op2_pm), planted fault op2_rd_small. Fixed.
   * - DR9
     - op1 and op2 input range at ss_cold
     - major
     - op1 on taps at 0.45 of R2, op2 on its own at 0.62 (design notes 26).
     - line and tran benches at ss_cold. Fixed.
   * - DR10
     - whole-circuit transient stalls or overruns CI
     - minor
     - ``selft=0`` on every npn13G2; saved vectors limited; Gear with KLU and rshunt.
     - tran bench wall time (tran_run_wall_s). Fixed.
   * - R2-1
     - start-up released on W close to X, where op1 is blind
     - critical
     - The start-up acts on sensed bipolar current, proportional to its deficit.
     - startup bench, four zero states at op1 offset +-4 sigma (row startup).
       Fixed at tt, ss_cold, ff_hot.
   * - R2-2
     - RESETTLE timed on a part with no offset
     - major
     - Counts taken from runs with op1's offset forced to +-4 sigma.
     - tran_offset bench (rows ready_offset, ready_vref_offset_hi and _lo).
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
     - tran, tc and line benches.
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
     - tran bench: code_err 0 at tt, ss_cold, ff_hot; vref_error 5.8 / 9.5 / 3.3 mV;
       tran_offset bench for the forced-offset runs. Fixed.
   * - R3-2
     - limit cycle at ss_cold with the trim at 32; start-up not shown
     - critical
     - The pull-down fades to off as the sensed current reaches its threshold (a
       sixth of the working sense); the startup bench built.
     - startup bench: stuck_cases 0 at tt, ss_cold, ff_hot (8 cases each); loop
       bench at the found code. Fixed. Crossings: 2 slow cases at ff, 125 C, 1.08 V
       (listed).
   * - R3-3
     - trim range and centring unproven; one LSB 2.67 mV
     - critical
     - Codes found 31, 31, 32 at tt, ss_cold, ff_hot (centred); one LSB 2.34 mV at
       VREF; op1's share of the spread before trim about 5.4 LSB sigma, so +-4 sigma
       is +-22 LSB inside +-32.
     - tran bench codes; tran_offset bench (codes at +-4 sigma). Fixed.
   * - R3-4
     - DC loop gain: op2 7 dB at ff_hot; line 0.55 %, PSRR 37 dB at tt
     - major
     - op1's output cascoded on both sides; op2 on its own taps.
     - loop bench prints op1_t0_db and op2_normal_t0_db: 48.8 / 38.9 / 31.8 dB and
       50.0 / 50.8 / 29.0 dB (bench runs). Open at ff_hot (section 4).
   * - R3-5
     - VREF droops at the hot end; box TC 50 / 132 / 174 ppm/C
     - major
     - Leakage balance 224, start-up stack replica, gate-current balance in op2
       (design notes 21).
     - tc bench: 18.3 / 22.9 / 76.6 ppm/C (bench runs). ff_hot open.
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
       op2_pm 40.4 deg at tt (52.3 deg unpatched).
     - ``[[fault]]`` in ``signoff/wetgap.toml``. Fixed.
   * - R3-9
     - 'timestep too small' on Q1; figures from aborted runs
     - major
     - Gear with KLU, rshunt of 1 Tohm, control edges through 1 kohm and 20 fF; every
       deck stops with an error when its transient ends early (design notes 33).
     - every transient bench. Fixed in the bench runs.
   * - R3-10
     - bench arithmetic untested; two doc folders; long headers; no wire loads
     - minor
     - ``benches/measure.py`` with ``tests/test_measure.py``; one ``doc/``; one banner
       a file; estimated wire loads in ``ip/wetgap.sp`` and the probed top.
     - ``tests/test_measure.py`` (106 cases). Fixed.
