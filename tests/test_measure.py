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
import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
CASE_LIST = []


def case(function):
    CASE_LIST.append(function)
    return function


class Run:
    """One measure.py run: exit status, figures, stderr."""

    def __init__(self, arguments):
        done = subprocess.run([sys.executable, MEASURE] + arguments,
                              capture_output=True, text=True, timeout=120)
        self.status  = done.returncode
        self.stdout  = done.stdout
        self.stderr  = done.stderr.strip()
        self.figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if not equals:
                raise AssertionError("unparsed output line '%s'" % line)
            self.figures[name] = float(value)

    def passes(self):
        if self.status != 0:
            raise AssertionError("exit %d: %s" % (self.status, self.stderr))
        return self

    def fails(self, reason=None):
        if self.status == 0:
            raise AssertionError("exit 0, a failure expected (stdout: %s)"
                                 % self.stdout.strip().replace("\n", "; "))
        if not self.stderr or len(self.stderr.splitlines()[-1]) == 0:
            raise AssertionError("no reason on stderr")
        if reason and reason not in self.stderr:
            raise AssertionError("stderr lacks '%s': %s" % (reason, self.stderr))
        return self

    def near(self, name, expected, tolerance):
        if name not in self.figures:
            raise AssertionError("no figure %s (stdout: %s; stderr: %s)"
                                 % (name, self.stdout.strip().replace("\n", "; "),
                                    self.stderr))
        got = self.figures[name]
        if not abs(got - expected) <= tolerance:
            raise AssertionError("%s = %.9g, expected %.9g +- %.3g"
                                 % (name, got, expected, tolerance))
        return self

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
    os.makedirs(WORK, exist_ok=True)
    passed = failed = 0
    for function in CASE_LIST:
        try:
            function()
        except AssertionError as error:
            failed += 1
            print("FAIL  %s -- %s" % (function.__name__, error), flush=True)
        except Exception as error:    # a crash is a failure
            failed += 1
            print("FAIL  %s -- %s: %s" % (function.__name__, type(error).__name__, error),
                  flush=True)
        else:
            passed += 1
            print("PASS  %s" % function.__name__, flush=True)
    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
