# ==============================================================================
# test_measure.py -- known answers and bad input for benches/measure.py
# ==============================================================================
"""Known answers and bad input for benches/measure.py.

usage: /usr/bin/python3 tests/test_measure.py
Synthetic tables are written to build/measure-tests/; tests/cases/measure/rc.sp
runs in ngspice (build/measure-tests/ngspice/) for real wrdata tables. Prints
one line a case and `N passed, N failed`; exits non-zero on any failure.
"""
import cmath
import math
import os
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure.py")
CASES   = os.path.join(ROOT, "tests", "cases", "measure")
WORK    = os.path.join(ROOT, "build", "measure-tests")
SPICE   = os.path.join(WORK, "ngspice")

sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import measure  # noqa: E402
from harness import Outcome, case, run_cases  # noqa: E402

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Run(Outcome):
    """One measure.py run."""

    def __init__(self, arguments):
        super().__init__([sys.executable, MEASURE] + arguments)

    def absent(self, name):
        if name in self.figures:
            raise AssertionError("figure %s printed, none expected" % name)
        return self

    def says(self, text):
        if text not in self.stderr:
            raise AssertionError("stderr lacks '%s': %s" % (text, self.stderr))
        return self


def measure_run(*arguments):
    return Run([str(a) for a in arguments])


def write_table(name, names, rows):
    """A table as ngspice's wrdata writes it (wr_singlescale, wr_vecnames)."""
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        handle.write(" " + "".join("%-16s" % n for n in names) + "\n")
        for row in rows:
            handle.write("".join("% .9e " % v for v in row) + "\n")
    return path


def case_file(name):
    return os.path.join(CASES, name)

# ------------------------------------------------------------------------------
# boxtc
# ------------------------------------------------------------------------------
BENCH_TEMPS = [-40, -20, 0, 27, 50, 75, 100, 125]


def tc_table(name, slope, temps=BENCH_TEMPS, vref27=0.6):
    # compose'd vectors in a plot of their own: the first is written twice
    rows = [(t, t, vref27 + slope * (t - 27)) for t in temps]
    return write_table(name, ["temp_c", "temp_c", "vref_v"], rows)


@case
def boxtc_linear_rising():
    # 30 uV/C on 0.6 V: 50 ppm/C
    path = tc_table("tc_rising.txt", 30e-6)
    (measure_run("boxtc", path, "--x", "temp_c", "--y", "vref_v").passes()
     .near("tc_ppm", 50.0, 1e-6).near("vref_nom_v", 0.6, 1e-12)
     .near("vref_lo_v", 0.6 - 67 * 30e-6, 1e-12)
     .near("vref_hi_v", 0.6 + 98 * 30e-6, 1e-12)
     .near("vref_dev_mv", 98 * 30e-6 * 1000, 1e-9))


@case
def boxtc_linear_falling_rows_reversed():
    # the slope's sign and the rows' order swapped: max and min trade places
    path = tc_table("tc_falling.txt", -30e-6, temps=BENCH_TEMPS[::-1])
    (measure_run("boxtc", path, "--x", "temp_c", "--y", "vref_v").passes()
     .near("tc_ppm", 50.0, 1e-6)
     .near("vref_lo_v", 0.6 + 67 * 30e-6, 1e-12)
     .near("vref_hi_v", 0.6 - 98 * 30e-6, 1e-12)
     .near("vref_dev_mv", 98 * 30e-6 * 1000, 1e-9))


@case
def boxtc_bowl_interior_extremes():
    # VREF = 0.6012 - 1e-7 (T - 40)^2: the maximum lies inside the span, at 40 C
    temps = BENCH_TEMPS + [40]
    rows  = [(t, 0.6012 - 1e-7 * (t - 40) ** 2) for t in temps]
    path  = write_table("tc_bowl.txt", ["temp-sweep", "v(vref)"], rows)
    vnom  = 0.6012 - 1e-7 * 13 ** 2
    vmin  = 0.6012 - 1e-7 * 85 ** 2
    (measure_run("boxtc", path, "--x", "temp-sweep", "--y", "v(vref)",
                 "--target", "0.6").passes()
     .near("tc_ppm", (0.6012 - vmin) / vnom / 165 * 1e6, 1e-6)
     .near("vref_dev_mv", 1.2, 1e-9))


@case
def boxtc_other_span_and_nominal():
    temps = [0, 25, 50, 85]
    rows  = [(t, 0.59 + 20e-6 * t) for t in temps]
    path  = write_table("tc_span.txt", ["t", "v"], rows)
    (measure_run("boxtc", path, "--x", "t", "--y", "v", "--nominal", 25,
                 "--span", 0, 85).passes()
     .near("tc_ppm", 20e-6 / 0.5905 * 1e6, 1e-6))


@case
def boxtc_span_short_of_125_fails():
    measure_run("boxtc", case_file("tc_short_span.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("no row at the span's end 125")


@case
def boxtc_row_outside_span_fails():
    path = tc_table("tc_wide.txt", 30e-6, temps=BENCH_TEMPS + [150])
    measure_run("boxtc", path, "--x", "temp_c", "--y", "vref_v").fails("outside the span")


@case
def boxtc_nominal_missing_fails():
    path = tc_table("tc_no27.txt", 30e-6, temps=[-40, 0, 25, 125])
    measure_run("boxtc", path, "--x", "temp_c", "--y", "vref_v").fails("nominal")


@case
def boxtc_non_numeric_cell_fails():
    measure_run("boxtc", case_file("tc_garbled.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("not a number")


@case
def boxtc_nan_cell_fails():
    measure_run("boxtc", case_file("tc_nan.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("'nan' is not a number")


@case
def boxtc_missing_column_fails():
    path = tc_table("tc_rising.txt", 30e-6)
    measure_run("boxtc", path, "--x", "temp_c", "--y", "v(vref)").fails("no column v(vref)")


@case
def boxtc_missing_file_fails():
    measure_run("boxtc", os.path.join(WORK, "no_such_table.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("cannot read")


@case
def boxtc_empty_file_fails():
    measure_run("boxtc", case_file("empty.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("is empty")

# ------------------------------------------------------------------------------
# line
# ------------------------------------------------------------------------------
SUPPLIES = [1.08, 1.14, 1.2, 1.26, 1.32]


@case
def line_rising():
    # 1 mV/V: 0.24 mV over the range on 0.6 V is 0.04 %
    rows = [(s, 0.6 + 1e-3 * (s - 1.2)) for s in SUPPLIES]
    path = write_table("line_rising.txt", ["v-sweep", "v(vref)"], rows)
    (measure_run("line", path, "--x", "v-sweep", "--y", "v(vref)",
                 "--nominal", 1.2).passes()
     .near("line_pct", 0.04, 1e-9).near("vref_dev_mv", 0.12, 1e-9))


@case
def line_falling_rows_reversed():
    rows = [(s, 0.6 - 1e-3 * (s - 1.2)) for s in SUPPLIES[::-1]]
    path = write_table("line_falling.txt", ["v-sweep", "v(vref)"], rows)
    (measure_run("line", path, "--x", "v-sweep", "--y", "v(vref)",
                 "--nominal", 1.2).passes()
     .near("line_pct", 0.04, 1e-9).near("vref_dev_mv", 0.12, 1e-9))


@case
def line_nominal_off_end():
    # the divisor is VREF at the nominal supply, not at the ends
    rows = [(s, 0.5 + 0.1 * (s - 1.08) / 0.24) for s in SUPPLIES]
    path = write_table("line_steep.txt", ["v-sweep", "v(vref)"], rows)
    (measure_run("line", path, "--x", "v-sweep", "--y", "v(vref)",
                 "--nominal", 1.2005).passes()
     .near("line_pct", 0.1 / 0.55 * 100, 1e-6).near("vref_dev_mv", 100, 1e-6))


@case
def line_nominal_not_a_row_fails():
    rows = [(s, 0.6) for s in SUPPLIES]
    path = write_table("line_flat.txt", ["v-sweep", "v(vref)"], rows)
    measure_run("line", path, "--x", "v-sweep", "--y", "v(vref)",
                "--nominal", 1.25).fails("within 1 mV")


@case
def line_ragged_row_fails():
    measure_run("line", case_file("line_ragged.txt"), "--x", "vdd_v", "--y", "vref_v",
                "--nominal", 1.2).fails("2 values under 3 column names")


@case
def line_no_header_fails():
    measure_run("line", case_file("line_no_header.txt"), "--x", "vdd_v",
                "--y", "vref_v", "--nominal", 1.2).fails("wr_vecnames")


@case
def line_nominal_option_missing_fails():
    measure_run("line", case_file("tc_short_span.txt"), "--x", "temp_c",
                "--y", "vref_v").fails("--nominal is required")

# ------------------------------------------------------------------------------
# tian
# ------------------------------------------------------------------------------
LOAD_CONDUCTANCE  = 1e-3    # S, the load at the probe node
OUTPUT_RESISTANCE = 100.0   # ohm, the driver's output


def tian_tables(stem, loop, freqs):
    """Both injection runs of a loop whose return ratio is loop(f): a driver
    (open-circuit output -A v(Y), resistance Ro) into a probe Vi Y X and Ii 0 Y,
    load G at Y; T = A / (1 + Ro G). Current i(vi) flows from Y to X."""
    runs = []
    for v_inj, i_inj in ((1, 0), (0, 1)):
        rows = []
        for f in freqs:
            gain    = loop(f) * (1 + OUTPUT_RESISTANCE * LOAD_CONDUCTANCE)
            v_probe = (i_inj + v_inj / OUTPUT_RESISTANCE) / (
                LOAD_CONDUCTANCE + (1 + gain) / OUTPUT_RESISTANCE)
            current = (v_probe - v_inj + gain * v_probe) / OUTPUT_RESISTANCE
            rows.append((f, v_probe.real, v_probe.imag, current.real, current.imag))
        runs.append(write_table("%s_%s.txt" % (stem, "vi"[len(runs)]),
                                ["frequency", "v(y)", "v(y)", "i(vi)", "i(vi)"], rows))
    return runs


def decades(low, high, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def two_pole(t0, p1, p2):
    return lambda f: t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_crossover(t0, p1, p2):
    # |T|^2 = 1: (f/p1 f/p2)^2 x^2 terms, a quadratic in x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


@case
def tian_two_pole():
    t0, p1, p2 = 1000.0, 100.0, 1e6
    fc, pm = two_pole_crossover(t0, p1, p2)
    freqs = decades(1, 1e9)
    run_v, run_i = tian_tables("tian2", two_pole(t0, p1, p2), freqs)
    (measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                 "--name", "op1").passes()
     .near("op1_t0_db", 20 * math.log10(abs(two_pole(t0, p1, p2)(1.0))), 1e-6)
     .near("op1_fc_hz", fc, 0.005 * fc).near("op1_pm_deg", pm, 0.2)
     .absent("op1_gm_db").says("no gain margin"))


@case
def tian_three_pole_gain_margin():
    # T0 / (1 + s/p)^3: the phase is -180 at p sqrt(3), where |T| = T0/8
    t0, p = 4.0, 1e4
    x  = math.sqrt(t0 ** (2 / 3) - 1)
    fc = p * x
    pm = 180 - 3 * math.degrees(math.atan(x))
    run_v, run_i = tian_tables("tian3", lambda f: t0 / (1 + 1j * f / p) ** 3,
                               decades(10, 1e8))
    (measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                 "--name", "op2").passes()
     .near("op2_fc_hz", fc, 0.005 * fc).near("op2_pm_deg", pm, 0.3)
     .near("op2_gm_db", 20 * math.log10(8 / t0), 0.05))


@case
def tian_three_pole_unstable():
    # T0 = 27: the crossover lies past the -180 point; both margins negative
    t0, p = 27.0, 1e4
    x  = math.sqrt(t0 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(x))
    run_v, run_i = tian_tables("tian3u", lambda f: t0 / (1 + 1j * f / p) ** 3,
                               decades(10, 1e8))
    (measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                 "--name", "op2").passes()
     .near("op2_pm_deg", pm, 0.3)
     .near("op2_gm_db", -20 * math.log10(t0 / 8), 0.05))


def notched(t0, p1, p2, fn, depth):
    """Two poles and a notch at fn that takes |T| down by `depth` there."""
    q2 = 0.5
    q1 = q2 / depth
    def loop(f):
        x = f / fn
        return two_pole(t0, p1, p2)(f) * (1 - x * x + 1j * x / q1) / (1 - x * x + 1j * x / q2)
    return loop


def passage_margins(loop, low, high):
    """180 + phase at every passage of |loop| through 1: a fine log grid with the
    phase unwrapped along it, each passage refined by bisection."""
    grid = decades(low, high, 2000)
    phases, last = [], None
    for f in grid:
        p = math.degrees(cmath.phase(loop(f)))
        if last is not None:
            p = last + ((p - last + 180) % 360 - 180)
        phases.append(p)
        last = p
    margins = []
    for k in range(1, len(grid)):
        a, b = grid[k - 1], grid[k]
        if (abs(loop(a)) > 1) == (abs(loop(b)) > 1):
            continue
        for _ in range(60):
            m = math.sqrt(a * b)
            if (abs(loop(m)) > 1) == (abs(loop(a)) > 1):
                a = m
            else:
                b = m
        share = math.log(a / grid[k - 1]) / math.log(grid[k] / grid[k - 1])
        margins.append(180 + phases[k - 1] + share * (phases[k] - phases[k - 1]))
    return margins


@case
def tian_notch_worst_at_first_passage():
    # a notch at 10 kHz takes |T| (about 20 dB there) below 0 dB and back:
    # three passages; the notch's first passage has the smallest margin
    loop = notched(1000.0, 100.0, 1e7, 1e4, 1 / 30.0)
    margins = passage_margins(loop, 1, 1e9)
    assert len(margins) == 3 and min(margins) < margins[-1] - 5, margins
    run_v, run_i = tian_tables("tian_notch1", loop, decades(1, 1e9, 200))
    (measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                 "--name", "op2").passes()
     .near("op2_crossings", 3, 0).near("op2_pm_deg", min(margins), 0.5))


def peaked(t0, p1, p2, fr, height):
    """Two poles and a resonance at fr that lifts |T| by `height` there."""
    qa = 1.0
    qb = qa * height
    def loop(f):
        x = f / fr
        return two_pole(t0, p1, p2)(f) * (1 - x * x + 1j * x / qa) / (1 - x * x + 1j * x / qb)
    return loop


@case
def tian_peak_worst_at_last_passage():
    # a resonance at 500 kHz lifts |T| back above 0 dB after the first crossover
    # (100 kHz, about 100 deg): three passages; the last has the smallest margin
    loop = peaked(1000.0, 100.0, 1e8, 5e5, 10)
    margins = passage_margins(loop, 1, 1e9)
    assert len(margins) == 3 and margins[-1] < min(margins[:-1]) - 5, margins
    run_v, run_i = tian_tables("tian_peak", loop, decades(1, 1e9, 200))
    (measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                 "--name", "op1").passes()
     .near("op1_crossings", 3, 0).near("op1_pm_deg", margins[-1], 0.5))


@case
def tian_ends_above_0db_fails():
    # the notch's dip is in the sweep, the last crossover is not
    loop = notched(1000.0, 100.0, 1e7, 1e4, 1 / 30.0)
    run_v, run_i = tian_tables("tian_notch_short", loop, decades(1, 3e4))
    measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                "--name", "op2").fails("ends above 0 dB")


@case
def tian_starts_below_0db_fails():
    run_v, run_i = tian_tables("tian_low", two_pole(0.5, 100.0, 1e6), decades(1, 1e9))
    measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                "--name", "op1").fails("not above 0 dB")


@case
def tian_never_crosses_fails():
    run_v, run_i = tian_tables("tian_high", two_pole(1e4, 100.0, 1e6), decades(1, 1e4))
    measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                "--name", "op1").fails("never falls through 0 dB")


@case
def tian_other_frequencies_fails():
    run_v, _ = tian_tables("tian_fa", two_pole(1e3, 100.0, 1e6), decades(1, 1e9))
    _, run_i = tian_tables("tian_fb", two_pole(1e3, 100.0, 1e6), decades(1, 1e9, 10))
    measure_run("tian", run_v, run_i, "--v", "v(y)", "--i", "i(vi)",
                "--name", "op1").fails("same frequencies")


@case
def tian_real_column_fails():
    run_v, run_i = tian_tables("tian2", two_pole(1000.0, 100.0, 1e6), decades(1, 1e9))
    measure_run("tian", run_v, run_i, "--v", "frequency", "--i", "i(vi)",
                "--name", "op1").fails("is not complex")


@case
def tian_missing_file_fails():
    run_v, _ = tian_tables("tian2", two_pole(1000.0, 100.0, 1e6), decades(1, 1e9))
    measure_run("tian", run_v, os.path.join(WORK, "no_such_run.txt"), "--v", "v(y)",
                "--i", "i(vi)", "--name", "op1").fails("cannot read")

# ------------------------------------------------------------------------------
# worst
# ------------------------------------------------------------------------------
@case
def worst_min_both_orders():
    (measure_run("worst", "--min", "normal=61.5", "cal=48.25", "--out", "op2_pm_deg")
     .passes().near("op2_pm_deg", 48.25, 0).near("op2_pm_deg_from", 2, 0))
    (measure_run("worst", "--min", "cal=48.25", "normal=61.5", "--out", "op2_pm_deg")
     .passes().near("op2_pm_deg", 48.25, 0).near("op2_pm_deg_from", 1, 0))


@case
def worst_max_both_orders():
    (measure_run("worst", "--max", "a=-3.5e-1", "b=2e-3", "c=1e-3", "--out", "err")
     .passes().near("err", 2e-3, 0).near("err_from", 2, 0))
    (measure_run("worst", "--max", "c=1e-3", "b=2e-3", "a=-3.5e-1", "--out", "err")
     .passes().near("err", 2e-3, 0).near("err_from", 2, 0))
    (measure_run("worst", "--min", "c=1e-3", "b=2e-3", "a=-3.5e-1", "--out", "err")
     .passes().near("err", -0.35, 0).near("err_from", 3, 0))


@case
def worst_non_numeric_fails():
    measure_run("worst", "--min", "a=45", "b=4x5", "--out", "pm").fails("not a number")


@case
def worst_empty_value_fails():
    measure_run("worst", "--min", "a=45", "b=", "--out", "pm").fails("not a number")


@case
def worst_one_value_fails():
    measure_run("worst", "--max", "a=45", "--out", "pm").fails("at least 2")


@case
def worst_no_direction_fails():
    measure_run("worst", "a=45", "b=50", "--out", "pm").fails("--min and --max")

# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------
def exponential_table(name, tau, rising=True, end=100e-6, step=50e-9):
    rows = []
    for k in range(int(round(end / step)) + 1):
        t = k * step
        e = math.exp(-t / tau)
        rows.append((t, 0.6 * (1 - e) if rising else 0.6 * (1 + e)))
    return write_table(name, ["time", "v(vref)"], rows)


def settle_expected(tau, rising, end=100e-6, span=20e-6):
    value = lambda t: 0.6 * (1 - math.exp(-t / tau)) if rising \
        else 0.6 * (1 + math.exp(-t / tau))
    return abs(value(end - span) - value(end)) / value(end) * 1e6


@case
def settle_rising_known():
    path = exponential_table("settle_rise.txt", 10e-6)
    (measure_run("settle", path, "--y", "v(vref)", "--window", 20e-6, "--max", 1e-3)
     .passes().near("vref_settle_ppm", settle_expected(10e-6, True), 0.01))


@case
def settle_falling_known_named():
    path = exponential_table("settle_fall.txt", 10e-6, rising=False)
    (measure_run("settle", path, "--x", "time", "--y", "v(vref)", "--window", 20e-6,
                 "--max", 1e-3, "--name", "calib")
     .passes().near("calib_settle_ppm", settle_expected(10e-6, False), 0.01))


@case
def settle_unsettled_fails_after_figure():
    path = exponential_table("settle_rise.txt", 10e-6)
    (measure_run("settle", path, "--y", "v(vref)", "--window", 20e-6, "--max", 1e-4)
     .fails("not settled").near("vref_settle_ppm", settle_expected(10e-6, True), 0.01))


@case
def settle_window_longer_than_run_fails():
    path = exponential_table("settle_rise.txt", 10e-6)
    measure_run("settle", path, "--y", "v(vref)", "--window", 200e-6,
                "--max", 1e-3).fails("starts before the run")

# ------------------------------------------------------------------------------
# tran
# ------------------------------------------------------------------------------
RAMP_END   = 10e-6
EDGE       = 0.1e-6     # logic edges, linear; a crossing lies at the middle
VREF_FINAL = 0.6012
TRAN_NAMES = ["time", "v(vref)", "v(vddr)", "v(ready)", "v(caln)", "v(t5n)", "v(t4n)",
              "v(t3n)", "v(t2n)", "v(t1n)", "v(t0n)", "i(vramp)", "v(xw.sg)"]


def tran_times():
    # fine rows to 195 us, coarse to 200 us, as a simulator's steps would be
    return [k * 50e-9 for k in range(3901)] + [195e-6 + k * 0.5e-6 for k in range(1, 11)]


def high_between(t, rise, fall=None):
    level = min(max((t - rise) / EDGE, 0.0), 1.0)
    if fall is not None:
        level *= 1 - min(max((t - fall) / EDGE, 0.0), 1.0)
    return level


def tran_table(name, ready=((40e-6, None),), cal=((20e-6, 30e-6),), code=45, tau=10e-6,
               undecided_bit=None, drop=None):
    rows = []
    for t in tran_times():
        supply = 1.2 * min(t / RAMP_END, 1.0)
        vref   = 0.0 if t < RAMP_END else VREF_FINAL * (1 - math.exp(-(t - RAMP_END) / tau))
        rdy    = sum(high_between(t, r, f) for r, f in ready)
        cal_on = sum(high_between(t, r, f) for r, f in cal)
        bits   = [(code >> (5 - b)) & 1 for b in range(6)]
        levels = [supply * bit * high_between(t, 35e-6) for bit in bits]
        if undecided_bit is not None:
            levels[undecided_bit] = 0.5 * supply
        # supply current: 50 uA to READY, 10 uA to 195 us, 30 uA from 195.5 us
        idd = -50e-6 if t < 40e-6 else (-10e-6 if t <= 195e-6 + 1e-12 else -30e-6)
        rows.append([t, vref, supply, supply * rdy, supply * cal_on] + levels
                    + [idd, 0.2 + 1000 * t])
    names = list(TRAN_NAMES)
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    return write_table(name, names, rows)


def band_exit(tau):
    # VREF within 0.5 % of its final value from here on
    return RAMP_END + tau * math.log(1 / 0.005)


def vref_error_pct(t, tau=10e-6):
    return -math.exp(-(t - RAMP_END) / tau) * 100


@case
def tran_ready_before_vref_settles():
    path   = tran_table("tran_a.txt")
    t_rdy  = 40e-6 + EDGE / 2
    t_cal  = 20e-6 + EDGE / 2
    (measure_run("tran", path, "--ramp-end", RAMP_END, "--at-cal", "sg_cal_v=v(xw.sg)")
     .passes()
     .near("t_ready_us", (band_exit(10e-6) - RAMP_END) * 1e6, 0.01)
     .near("code", 45, 0)
     .near("vref_v", VREF_FINAL, 1e-8)
     .near("vref_error_mv", 1.2, 1e-5)
     .near("vref_settle_ppm", (math.exp(-18.5) - math.exp(-19)) * 1e6, 1e-4)
     .near("idd_ua", 19.5, 1e-6)
     .near("vref_ready_err_pct", vref_error_pct(t_rdy), 1e-3)
     .near("vref_cal_err_pct", vref_error_pct(t_cal), 1e-2)
     .near("t_cal_us", (t_cal - RAMP_END) * 1e6, 1e-6)
     .near("cal_us", 10.0, 1e-6)
     .near("sg_cal_v", 0.2 + 1000 * t_cal, 1e-9))


@case
def tran_ready_after_vref_settles():
    path  = tran_table("tran_b.txt", ready=((80e-6, None),))
    t_rdy = 80e-6 + EDGE / 2
    (measure_run("tran", path, "--ramp-end", RAMP_END).passes()
     .near("t_ready_us", (t_rdy - RAMP_END) * 1e6, 1e-6)
     .near("vref_ready_err_pct", vref_error_pct(t_rdy), 1e-4))


@case
def tran_ready_glitch_takes_last_rise():
    path  = tran_table("tran_glitch.txt", ready=((40e-6, 45e-6), (80e-6, None)))
    t_rdy = 80e-6 + EDGE / 2
    (measure_run("tran", path, "--ramp-end", RAMP_END).passes()
     .near("t_ready_us", (t_rdy - RAMP_END) * 1e6, 1e-6)
     .says("READY rose 2 times"))


@case
def tran_code_not_bit_reversed():
    # 0b110100 = 52; read LSB first it would be 0b001011 = 11
    path = tran_table("tran_code52.txt", code=0b110100)
    measure_run("tran", path, "--ramp-end", RAMP_END).passes().near("code", 52, 0)


@case
def tran_bits_named_lsb_first():
    path = tran_table("tran_code52.txt", code=0b110100)
    (measure_run("tran", path, "--ramp-end", RAMP_END,
                 "--bits", "v(t0n),v(t1n),v(t2n),v(t3n),v(t4n),v(t5n)")
     .passes().near("code", 0b001011, 0))


@case
def tran_ready_never_rises_fails():
    path = tran_table("tran_noready.txt", ready=())
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("READY never rises")


@case
def tran_ready_too_late_fails():
    path = tran_table("tran_late.txt", ready=((185e-6, None),))
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("less than 30 us")


@case
def tran_ready_falls_again_fails():
    path = tran_table("tran_drop.txt", ready=((40e-6, 150e-6),))
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("READY is low at the end")


@case
def tran_unsettled_fails_after_figure():
    # tau 100 us: VREF still moves about 9000 ppm over the last 5 us
    path     = tran_table("tran_slow.txt", tau=100e-6)
    value    = lambda t: VREF_FINAL * (1 - math.exp(-(t - RAMP_END) / 100e-6))
    expected = (value(200e-6) - value(195e-6)) / value(197.5e-6) * 1e6
    (measure_run("tran", path, "--ramp-end", RAMP_END).fails("not settled")
     .near("vref_settle_ppm", expected, 0.01 * expected))


@case
def tran_bit_undecided_fails():
    path = tran_table("tran_midbit.txt", undecided_bit=2)
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("v(t3n) at 0.5")


@case
def tran_cal_twice_takes_first_rise():
    path  = tran_table("tran_cal2.txt", cal=((20e-6, 30e-6), (50e-6, 55e-6)))
    t_cal = 20e-6 + EDGE / 2
    (measure_run("tran", path, "--ramp-end", RAMP_END).passes()
     .near("t_cal_us", (t_cal - RAMP_END) * 1e6, 1e-6)
     .near("vref_cal_err_pct", vref_error_pct(t_cal), 1e-2)
     .near("cal_us", 10.0, 1e-6).says("CAL rose 2 times"))


@case
def tran_cal_never_rises_fails():
    path = tran_table("tran_nocal.txt", cal=())
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("CAL never rises")


@case
def tran_cal_never_falls_fails():
    path = tran_table("tran_calhigh.txt", cal=((20e-6, None),))
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("CAL does not fall")


@case
def tran_idd_window_before_ready_fails():
    path = tran_table("tran_a.txt")
    measure_run("tran", path, "--ramp-end", RAMP_END, "--idd-window", 170e-6
                ).fails("before READY")


@case
def tran_missing_column_fails():
    path = tran_table("tran_noidd.txt", drop="i(vramp)")
    measure_run("tran", path, "--ramp-end", RAMP_END).fails("no column i(vramp)")


@case
def tran_two_runs_in_one_file_fails():
    path = tran_table("tran_a.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    double = write_table("tran_double.txt", [], [])
    with open(double, "w") as handle:
        handle.write("\n".join(lines + lines[1:]) + "\n")
    measure_run("tran", double, "--ramp-end", RAMP_END).fails("goes backwards")


@case
def tran_ramp_end_missing_fails():
    path = tran_table("tran_a.txt")
    measure_run("tran", path).fails("--ramp-end is required")

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
SEARCH_NAMES = ["time", "v(vref)", "v(cmp)", "v(vdd)", "v(cal)", "v(cmprst)",
                "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]


def search_table(name, target, wrong_trial=None, undecided=None, final=None,
                 trials=6, mid_bit=None, cal=True, edges=False):
    """The DC search's run: code 32 to 400 us, six 20 us trials in CAL (CMPRST
    high for the first 2 us of each), then the code found to 920 us. The
    stand-in comparator is high while the trial code is below target + 0.5 and
    takes 5 us to swing after its release. wrong_trial: a trial that runs the
    next-lower bit instead; undecided: a trial whose CMP ends at half the supply;
    final: the code applied after CAL; mid_bit: a trial whose T3 sits at half
    the supply; edges: a row 3.5 ns after each trial's start where CMPRST has
    crossed half the supply and the changing bits are half-way (5 ns edges)."""
    rows, code, found = [], 0, []
    plan = []
    for index in range(trials):
        weight = 2 ** (5 - index)
        trial  = code + weight
        if index == wrong_trial:
            trial = code + weight // 2
        plan.append(trial)
        if trial < target + 0.5:
            code += weight
    final = code if final is None else final
    for k in range(int(round(920e-6 / 0.5e-6)) + 1):
        t       = k * 0.5e-6
        supply  = 1.2 * min(t / 10e-6, 1.0)
        in_cal  = cal and 400e-6 <= t < 400e-6 + 20e-6 * trials
        index   = int((t - 400e-6) // 20e-6) if in_cal else None
        trial   = plan[index] if in_cal else (32 if t < 400e-6 else final)
        since   = t - 400e-6 - 20e-6 * index - 2e-6 if in_cal else -1
        released = in_cal and since >= 0
        level   = 0.0
        if released:
            level = min(since / 5e-6, 1.0) * (1.0 if trial < target + 0.5 else 0.0)
            if index == undecided:
                level = 0.5
        bit_levels = [supply * ((trial >> (5 - b)) & 1) for b in range(6)]
        if in_cal and index == mid_bit:
            bit_levels[2] = 0.5 * supply
        rows.append([t, 0.6, supply * level, supply, supply * in_cal,
                     0.0 if released else supply] + bit_levels)
    if edges:
        # the grid's row at each trial's start still holds the old trial; two rows
        # 3 and 4 ns later straddle CMPRST's crossing, bits moving with it
        for index in range(1, trials):
            start = 400e-6 + 20e-6 * index
            old = [1.2 * ((plan[index - 1] >> (5 - b)) & 1) for b in range(6)]
            new = [1.2 * ((plan[index] >> (5 - b)) & 1) for b in range(6)]
            k   = next(k for k, row in enumerate(rows) if abs(row[0] - start) < 1e-12)
            held = rows[k - 1]
            rows[k] = [start] + held[1:5] + [0.0] + old
            for delay, share in ((3e-9, 0.45), (4e-9, 0.55)):
                rows.append([start + delay] + held[1:5] + [share * 1.2]
                            + [a + share * (b - a) for a, b in zip(old, new)])
        rows.sort(key=lambda row: row[0])
    return write_table(name, SEARCH_NAMES, rows)


@case
def search_known_codes():
    for target in (0, 1, 22, 32, 41, 62, 63):
        path = search_table("search_%d.txt" % target, target)
        (measure_run("search", path).passes().near("dc_code", target, 0)
         .absent("code_err"))


@case
def search_code_err_both_signs():
    path = search_table("search_41.txt", 41)
    measure_run("search", path, "--sar", 38).passes().near("code_err", 3, 0)
    measure_run("search", path, "--sar", 44).passes().near("code_err", 3, 0)


@case
def search_trial_out_of_rule_fails():
    # 41 = 0b101001: the third trial must be 40 (32 kept, 16 dropped, 8 on)
    path = search_table("search_rule.txt", 41, wrong_trial=2)
    measure_run("search", path).fails("trial 3 ran code 36, the search's rule gives 40")


@case
def search_undecided_fails():
    path = search_table("search_mid.txt", 41, undecided=3)
    measure_run("search", path).fails("CMP undecided over the last 2 us of trial 4")


@case
def search_still_moving_fails():
    # CMP swings for 5 us after its release: a 16 us window sees it move
    path = search_table("search_41.txt", 41)
    measure_run("search", path, "--window", 16e-6).fails("CMP undecided")


@case
def search_final_code_differs_fails():
    path = search_table("search_final.txt", 41, final=40)
    measure_run("search", path).fails("the run ends at code 40, the search found 41")


@case
def search_five_trials_fails():
    path = search_table("search_five.txt", 41, trials=5)
    measure_run("search", path).fails("5 comparator releases in CAL")


@case
def search_cal_never_rises_fails():
    path = search_table("search_nocal.txt", 41, cal=False)
    measure_run("search", path).fails("CAL must rise once")


@case
def search_bits_moving_with_the_closing_reset():
    # the next trial's bits half-way 3.5 ns after the reset closes a trial: passes
    # with the 0.1 us guard, and fails with none
    path = search_table("search_edges.txt", 41, edges=True)
    measure_run("search", path).passes().near("dc_code", 41, 0)
    measure_run("search", path, "--edge", 0).fails("is not a steady logic level in trial 1")


@case
def search_bit_between_levels_fails():
    path = search_table("search_bit.txt", 41, mid_bit=1)
    measure_run("search", path).fails("v(t3) is not a steady logic level in trial 2")


@case
def search_sar_not_a_code_fails():
    path = search_table("search_41.txt", 41)
    measure_run("search", path, "--sar", 64).fails("not a 6-bit code")
    measure_run("search", path, "--sar", 12.5).fails("not a 6-bit code")


@case
def search_missing_column_fails():
    path = search_table("search_41.txt", 41)
    measure_run("search", path, "--cmp", "v(cmpx)").fails("no column v(cmpx)")

# ------------------------------------------------------------------------------
# psrr
# ------------------------------------------------------------------------------
def psrr_table(name, values, freqs=(1.0, 10.0, 100.0)):
    rows = [(f, v.real, v.imag) for f, v in zip(freqs, values)]
    return write_table(name, ["frequency", "v(vref)", "v(vref)"], rows)


@case
def psrr_magnitude_not_real_part():
    # |0.006 + 0.008j| = 0.01: 40 dB; the real part alone would give 44.4 dB
    path = psrr_table("psrr_a.txt", [0.006 + 0.008j, 0.05, 0.5])
    measure_run("psrr", path).passes().near("psrr_db", 40.0, 1e-9)


@case
def psrr_at_named_frequency():
    path = psrr_table("psrr_a.txt", [0.006 + 0.008j, 0.05, 0.5])
    (measure_run("psrr", path, "--at", 10).passes()
     .near("psrr_db", -20 * math.log10(0.05), 1e-7))
    (measure_run("psrr", path, "--at", 100, "--input", 0.5).passes()
     .near("psrr_db", 0.0, 1e-7))


@case
def psrr_frequency_not_a_row_fails():
    path = psrr_table("psrr_a.txt", [0.01, 0.05, 0.5])
    measure_run("psrr", path, "--at", 50).fails("no row at 50 Hz")


@case
def psrr_real_column_fails():
    path = write_table("psrr_real.txt", ["frequency", "v(vref)"], [(1.0, 0.01)])
    measure_run("psrr", path).fails("is not complex")


@case
def psrr_zero_output_fails():
    path = psrr_table("psrr_zero.txt", [0j, 0.05, 0.5])
    measure_run("psrr", path).fails("is zero")

# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def noise_table(name, density, low=0.1, high=1e5, per_decade=20):
    rows = [(f, density(f)) for f in decades(low, high, per_decade)]
    return write_table(name, ["frequency", "onoise_spectrum"], rows)


@case
def noise_white_known():
    # 400 nV/sqrt(Hz) over 0.1 Hz to 100 kHz: 126.49 uV
    path = noise_table("noise_white.txt", lambda f: 400e-9)
    (measure_run("noise", path, "--from", 0.1, "--to", 1e5).passes()
     .near("vn_uv", 400e-9 * math.sqrt(1e5 - 0.1) * 1e6, 1e-6))


@case
def noise_flicker_known():
    # S^2 = K/f: K ln(f2/f1); 1 uV/sqrt(Hz) at 1 Hz, 6 decades
    path = noise_table("noise_flicker.txt", lambda f: 1e-6 / math.sqrt(f))
    (measure_run("noise", path, "--from", 0.1, "--to", 1e5, "--name", "out").passes()
     .near("out_uv", math.sqrt(1e-12 * math.log(1e6)) * 1e6, 1e-6))


@case
def noise_band_inside_table():
    # the table from 0.01 Hz to 1 MHz, the band cut between its rows
    density = lambda f: 200e-9 * math.sqrt(1 + 100 / f)
    path    = noise_table("noise_wide.txt", density, 0.01, 1e6, 7)
    exact   = 200e-9 ** 2 * ((3e4 - 0.3) + 100 * math.log(3e4 / 0.3))
    (measure_run("noise", path, "--from", 0.3, "--to", 3e4).passes()
     .near("vn_uv", math.sqrt(exact) * 1e6, 0.002 * math.sqrt(exact) * 1e6))


@case
def noise_band_outside_table_fails():
    path = noise_table("noise_short.txt", lambda f: 400e-9, 1.0, 1e5)
    measure_run("noise", path, "--from", 0.1, "--to", 1e5).fails("not within the table")


@case
def noise_negative_density_fails():
    path = noise_table("noise_negative.txt", lambda f: -400e-9)
    measure_run("noise", path, "--from", 0.1, "--to", 1e5).fails("is negative")


@case
def noise_band_reversed_fails():
    path = noise_table("noise_white.txt", lambda f: 400e-9)
    measure_run("noise", path, "--from", 1e5, "--to", 0.1).fails("not a positive")

# ------------------------------------------------------------------------------
# agree
# ------------------------------------------------------------------------------
@case
def agree_known_both_orders():
    held = write_table("agree_tran.txt", ["time", "v(vref)"],
                       [(0.0, 0.0), (1e-6, 0.5), (2e-6, 0.6)])
    op   = write_table("agree_op.txt", ["v(vref)", "v(vref)"], [(0.60006, 0.60006)])
    (measure_run("agree", op, held, "--y", "v(vref)", "--max", 2e-4, "--name", "hold")
     .passes().near("hold_ppm", 100.0, 1e-6))
    (measure_run("agree", held, op, "--y", "v(vref)", "--max", 2e-4, "--name", "hold")
     .passes().near("hold_ppm", 0.00006 / 0.60006 * 1e6, 1e-6))


@case
def agree_apart_fails():
    held = write_table("agree_tran.txt", ["time", "v(vref)"],
                       [(0.0, 0.0), (1e-6, 0.5), (2e-6, 0.6)])
    op   = write_table("agree_far.txt", ["v(vref)", "v(vref)"], [(0.5, 0.5)])
    (measure_run("agree", op, held, "--y", "v(vref)", "--max", 1e-3, "--name", "hold")
     .fails("apart").near("hold_ppm", 0.1 / 0.6 * 1e6, 1e-3))


@case
def agree_missing_file_fails():
    held = write_table("agree_tran.txt", ["time", "v(vref)"],
                       [(0.0, 0.0), (1e-6, 0.5), (2e-6, 0.6)])
    measure_run("agree", os.path.join(WORK, "no_such_op.txt"), held, "--y", "v(vref)",
                "--max", 1e-3, "--name", "hold").fails("cannot read")

# ------------------------------------------------------------------------------
# final
# ------------------------------------------------------------------------------
@case
def final_takes_the_last_row():
    # rising to 0.6012: the last row, not the first, the largest or the mean
    path = write_table("final.txt", ["time", "v(vref)"],
                       [(0.0, 0.0), (1e-6, 0.7), (2e-6, 0.6012)])
    (measure_run("final", path, "--y", "v(vref)", "--name", "vref").passes()
     .near("vref", 0.6012, 1e-12))


@case
def final_missing_column_fails():
    path = write_table("final.txt", ["time", "v(vref)"],
                       [(0.0, 0.0), (1e-6, 0.7), (2e-6, 0.6012)])
    measure_run("final", path, "--y", "v(out)", "--name", "vref").fails("no column v(out)")


@case
def final_garbled_fails():
    measure_run("final", case_file("tc_garbled.txt"), "--y", "vref_v",
                "--name", "vref").fails("not a number")

# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------
VREF_WORKING = 0.6
VBE_WORKING  = 0.52


def start_table(name, vref_end, vbe_end, end=200e-6, tau=10e-6, ripple=0.0,
                step=0.5e-6):
    rows = []
    for k in range(int(round(end / step)) + 1):
        t     = k * step
        share = 1 - math.exp(-t / tau)
        wave  = ripple * math.sin(2 * math.pi * t / 9e-6)
        rows.append((t, vref_end * share + wave, vbe_end * share))
    return write_table(name, ["time", "v(vref)", "v(xw.x)"], rows)


def thermal_voltage(temp):
    return 8.617333262e-5 * (temp + 273.15)


def startup_run(temp, *cases, references=None):
    references = references or [("pos", start_table("ref_pos.txt", VREF_WORKING,
                                                     VBE_WORKING, end=300e-6))]
    arguments = ["startup", "--temp", temp, "--end", 200e-6]
    for label, path in references:
        arguments += ["--reference", "%s=%s" % (label, path)]
    return measure_run(*(arguments + list(cases)))


@case
def startup_all_started():
    a = start_table("start_a.txt", VREF_WORKING, VBE_WORKING)
    b = start_table("start_b.txt", VREF_WORKING * 1.015, VBE_WORKING + 0.002)
    c = start_table("start_c.txt", VREF_WORKING * 0.985, VBE_WORKING - 0.002)
    (startup_run(27, "pos_a=pos:" + a, "pos_b=pos:" + b, "pos_c=pos:" + c).passes()
     .near("stuck_cases", 0, 0).near("pos_vref_v", VREF_WORKING, 1e-8)
     .near("pos_b_vref_v", VREF_WORKING * 1.015, 1e-8)
     .near("pos_c_q1_share", math.exp(-0.002 / thermal_voltage(27)), 1e-7))


@case
def startup_vref_band_both_signs():
    high = start_table("start_high.txt", VREF_WORKING * 1.025, VBE_WORKING)
    low  = start_table("start_low.txt", VREF_WORKING * 0.975, VBE_WORKING)
    (startup_run(27, "pos_a=pos:" + high).passes().near("stuck_cases", 1, 0)
     .says("pos_a is stuck: VREF 2.5 %"))
    (startup_run(27, "pos_a=pos:" + low).passes().near("stuck_cases", 1, 0)
     .says("pos_a is stuck: VREF -2.5 %"))


@case
def startup_q1_share_uses_temperature():
    # 40 mV under the working V_BE: 0.213 of the current at 27 C, 0.311 at 125 C
    path = start_table("start_vbe.txt", VREF_WORKING, VBE_WORKING - 0.040)
    (startup_run(27, "pos_d=pos:" + path).passes().near("stuck_cases", 1, 0)
     .near("pos_d_q1_share", math.exp(-0.040 / thermal_voltage(27)), 1e-7)
     .says("Q1 at 0.212993"))
    (startup_run(125, "pos_d=pos:" + path).passes().near("stuck_cases", 0, 0)
     .near("pos_d_q1_share", math.exp(-0.040 / thermal_voltage(125)), 1e-7))


@case
def startup_cycling_case_is_stuck():
    # VREF at the working point on average, a 1 mV ripple of 9 us
    path = start_table("start_cycle.txt", VREF_WORKING, VBE_WORKING, ripple=1e-3)
    (startup_run(27, "neg_b=pos:" + path).passes().near("stuck_cases", 1, 0)
     .says("moved"))


@case
def startup_each_case_against_its_reference():
    # the case sits at the negative-offset start's point, 5 % under the positive's
    references = [("pos", start_table("ref_pos.txt", 0.6, VBE_WORKING, end=300e-6)),
                  ("neg", start_table("ref_neg.txt", 0.57, VBE_WORKING, end=300e-6))]
    path = start_table("start_neg.txt", 0.57, VBE_WORKING)
    (startup_run(27, "neg_a=neg:" + path, references=references).passes()
     .near("stuck_cases", 0, 0).near("neg_vref_v", 0.57, 1e-8))
    (startup_run(27, "neg_a=pos:" + path, references=references).passes()
     .near("stuck_cases", 1, 0))
    (startup_run(27, "neg_a=neg:" + path, "pos_a=pos:" + path,
                 references=references).passes().near("stuck_cases", 1, 0))


@case
def startup_case_stopped_fails():
    path = start_table("start_short.txt", VREF_WORKING, VBE_WORKING, end=150e-6)
    startup_run(27, "pos_a=pos:" + path).fails("the run stopped")


@case
def startup_reference_unsettled_fails():
    reference = start_table("ref_slow.txt", VREF_WORKING, VBE_WORKING, end=300e-6,
                            tau=100e-6)
    path = start_table("start_a.txt", VREF_WORKING, VBE_WORKING)
    startup_run(27, "pos_a=pos:" + path,
                references=[("pos", reference)]).fails("no working point")


@case
def startup_unknown_reference_fails():
    path = start_table("start_a.txt", VREF_WORKING, VBE_WORKING)
    startup_run(27, "pos_a=neg:" + path).fails("which is not given")


@case
def startup_garbled_case_fails():
    startup_run(27, "pos_a=pos:" + case_file("tc_garbled.txt")).fails("not a number")
    startup_run(27, "pos_a=" + case_file("tc_garbled.txt")).fails("NAME=LABEL:FILE")


@case
def startup_no_case_fails():
    startup_run(27).fails("no case given")

# ------------------------------------------------------------------------------
# ngspice's own tables (tests/cases/measure/rc.sp)
# ------------------------------------------------------------------------------
RC_TAU    = 1e3 * 159.1549431e-9
RC_CORNER = 1 / (2 * math.pi * RC_TAU)


def spice_file(name):
    return os.path.join(SPICE, name)


@case
def ngspice_deck_runs():
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice not found")
    os.makedirs(SPICE, exist_ok=True)
    for name in os.listdir(SPICE):
        os.remove(os.path.join(SPICE, name))
    with open(os.path.join(SPICE, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(spice_file("rc.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", os.path.join(CASES, "rc.sp")], cwd=SPICE,
                              stdout=log, stderr=subprocess.STDOUT, timeout=300)
    if done.returncode != 0:
        raise AssertionError("ngspice exit %d (see %s)" % (done.returncode,
                                                          spice_file("rc.log")))


@case
def ngspice_headers():
    expected = {
        "dc.txt":     ["v-sweep", "v(out)"],
        "temp.txt":   ["temp-sweep", "v(mid)"],
        "tran.txt":   ["time", "v(out)", "i(v1)"],
        "ac.txt":     ["frequency", "v(out)", "v(out)", "i(v1)", "i(v1)"],
        "noise.txt":  ["frequency", "onoise_spectrum"],
        "loop_v.txt": ["frequency", "v(y)", "v(y)", "i(vi)", "i(vi)"],
        "loop_i.txt": ["frequency", "v(y)", "v(y)", "i(vi)", "i(vi)"]}
    for name, names in expected.items():
        table = measure.Table(spice_file(name))
        if table.names != names:
            raise AssertionError("%s names %s, expected %s" % (name, table.names, names))


@case
def ngspice_line_on_dc_sweep():
    # C is open at DC: v(out) = the swept 1.08 to 1.32 V, 0.24 V on 1.2 V
    (measure_run("line", spice_file("dc.txt"), "--x", "v-sweep", "--y", "v(out)",
                 "--nominal", 1.2).passes()
     .near("line_pct", 20.0, 1e-6).near("vref_dev_mv", 720.0, 1e-5))


@case
def ngspice_boxtc_on_temperature_sweep():
    # 1.2 V / (2 + 1e-3 (T - 27)): 0.6 V at 27 C
    vmid = lambda t: 1.2 / (2 + 1e-3 * (t - 27))
    (measure_run("boxtc", spice_file("temp.txt"), "--x", "temp-sweep",
                 "--y", "v(mid)").passes()
     .near("tc_ppm", (vmid(-40) - vmid(125)) / 0.6 / 165 * 1e6, 1e-4)
     .near("vref_lo_v", vmid(-40), 1e-8).near("vref_hi_v", vmid(125), 1e-8))


@case
def ngspice_settle_on_transient():
    value    = lambda t: 1 - math.exp(-t / RC_TAU)
    expected = (value(1e-3) - value(0.8e-3)) / value(1e-3) * 1e6
    (measure_run("settle", spice_file("tran.txt"), "--y", "v(out)", "--window", 0.2e-3,
                 "--max", 0.01, "--name", "rc").passes()
     .near("rc_settle_ppm", expected, 0.002 * expected))


@case
def ngspice_complex_columns_real_then_imaginary():
    table = measure.Table(spice_file("ac.txt"))
    freqs = table.real("frequency")
    out   = table.complex("v(out)")
    for f, value in zip(freqs, out):
        exact = 1 / (1 + 1j * f / RC_CORNER)
        if abs(value - exact) > 1e-6:
            raise AssertionError("v(out) at %g Hz is %s, expected %s" % (f, value, exact))
    gains = [20 * math.log10(abs(v)) for v in out]
    k     = next(k for k in range(1, len(gains)) if gains[k] <= -3.0103 < gains[k - 1])
    share = (gains[k - 1] + 3.0103) / (gains[k - 1] - gains[k])
    f3db  = 10 ** (math.log10(freqs[k - 1])
                   + share * (math.log10(freqs[k]) - math.log10(freqs[k - 1])))
    if abs(f3db - RC_CORNER) > 0.005 * RC_CORNER:
        raise AssertionError("-3 dB at %g Hz, expected %g Hz" % (f3db, RC_CORNER))


@case
def ngspice_real_column_refuses_complex():
    measure_run("line", spice_file("ac.txt"), "--x", "frequency", "--y", "v(out)",
                "--nominal", 10).fails("is complex")


@case
def ngspice_psrr_on_ac_run():
    # |v(out)| = 1/sqrt(2) at the RC's 1 kHz corner, V1's AC amplitude 1
    (measure_run("psrr", spice_file("ac.txt"), "--y", "v(out)", "--at", 1000).passes()
     .near("psrr_db", 10 * math.log10(2), 1e-4))


@case
def ngspice_noise_of_rc():
    # 4kTR / (1 + (f/fc)^2) integrated: 4kTR fc (atan(f2/fc) - atan(f1/fc))
    four_kt_r = 4 * 1.380649e-23 * 300.15 * 1e3
    exact     = four_kt_r * RC_CORNER * (math.atan(1e5 / RC_CORNER)
                                         - math.atan(10 / RC_CORNER))
    (measure_run("noise", spice_file("noise.txt"), "--from", 10, "--to", 1e5).passes()
     .near("vn_uv", math.sqrt(exact) * 1e6, 0.002 * math.sqrt(exact) * 1e6))


@case
def ngspice_tian_two_pole_loop():
    # 100 x 1000/1100 with poles at 1 kHz (driver) and 100 kHz (load)
    t0 = 100 * 1000 / 1100
    fc, pm = two_pole_crossover(t0, 1e3, 1e5)
    (measure_run("tian", spice_file("loop_v.txt"), spice_file("loop_i.txt"),
                 "--v", "v(y)", "--i", "i(vi)", "--name", "loop").passes()
     .near("loop_t0_db", 20 * math.log10(abs(two_pole(t0, 1e3, 1e5)(10.0))), 1e-4)
     .near("loop_fc_hz", fc, 0.005 * fc).near("loop_pm_deg", pm, 0.2)
     .absent("loop_gm_db"))


@case
def ngspice_tian_runs_swapped_differ():
    # the current run given as the voltage run: T is not the loop's
    run = measure_run("tian", spice_file("loop_i.txt"), spice_file("loop_v.txt"),
                      "--v", "v(y)", "--i", "i(vi)", "--name", "loop")
    t0  = 20 * math.log10(100 * 1000 / 1100)
    if run.status == 0 and abs(run.figures.get("loop_t0_db", 0) - t0) < 1:
        raise AssertionError("swapped runs gave the loop's T0: %s" % run.stdout)

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    return run_cases(WORK)


if __name__ == "__main__":
    sys.exit(main())
