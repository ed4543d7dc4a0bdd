# ==============================================================================
# model_fit.py -- the real-number model's parameters from block runs
# ==============================================================================
"""The real-number model's parameters from the block runs, and the model
against the whole circuit.

usage: model_fit.py KIND ARGS...
  point   FILE --at T [--y v(xw.xt),v(xw.pg),v(xw.sg)] [--names xt,pg,sg]
  fit     --core F_COLD F_ROOM F_HOT --line FILE --op1 FILE --gm FILE
          --codes A M B --ends T_A T_M T_B --vdd V --line-vdd V
          --corner-temp C --params OUT
  compare --model LOG --circuit F_COLD F_ROOM F_HOT --circuit-code N

The block runs sit at -40, 27 and 125 C (F_COLD, F_ROOM, F_HOT). Figures go
to stdout as `name = number`; a failure exits non-zero with one line on stderr.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (Failure, Report, Table, check_ascending, fmt, interpolate,  # noqa: E402
                     mean, number, parse_options, REQUIRED)

K_OVER_Q     = 8.617333e-5
T0           = 300.15
N_AREA       = 8.0
SUB          = 0.875          # share of the core current that the mirrors remove
R2_DRAWN     = 400.3e3        # 2308 um / 1.5 um at 260 ohm/sq
RF_OVER_R2   = 1329.0 / 2308.0  # drawn lengths, both 1.5 um wide
TEMPERATURES = (-40.0, 27.0, 125.0)
CODES        = 64
AVERAGE      = 5e-6           # s, a segment's value: its mean over its last 5 us
SETTLE_SPAN  = 20e-6          # s, and its change over the last 20 us ...
SETTLE_MAX   = 2e-4           # ... at most 200 ppm
GM_STEP      = 0.5e-3         # V, the gm run's input step (-0.25 mV to +0.25 mV)

# ------------------------------------------------------------------------------
# Segments of a transient
# ------------------------------------------------------------------------------
def trace(table, column):
    times = table.real("time")
    check_ascending(times, "time")
    return times, table.real(column)


def segment_value(times, values, end, what):
    """Mean over the AVERAGE before end, after a settling check over SETTLE_SPAN."""
    if end > times[-1] * (1 + 1e-9) or end - SETTLE_SPAN < times[0]:
        raise Failure("%s: the run (%s to %s us) does not hold %s us before %s us"
                      % (what, fmt(times[0] * 1e6), fmt(times[-1] * 1e6),
                         fmt(SETTLE_SPAN * 1e6), fmt(end * 1e6)))
    end = min(end, times[-1])
    rows = [(t, v) for t, v in zip(times, values) if end - SETTLE_SPAN <= t <= end]
    if len(rows) < 3:
        raise Failure("%s: fewer than 3 rows in the last %s us" % (what, fmt(SETTLE_SPAN * 1e6)))
    last = interpolate(times, values, end)
    if last == 0:
        raise Failure("%s: the value is zero" % what)
    change = max(abs(v - last) for _, v in rows) / abs(last)
    if change > SETTLE_MAX:
        raise Failure("%s moved %s ppm over the last %s us: not settled"
                      % (what, fmt(change * 1e6), fmt(SETTLE_SPAN * 1e6)))
    ts = [t for t, _ in rows if t >= end - AVERAGE]
    vs = [v for t, v in rows if t >= end - AVERAGE]
    if len(ts) < 2:
        return last
    if ts[-1] < end:
        ts.append(end)
        vs.append(last)
    return mean(ts, vs)


def last_time_outside(times, values, final, band, start, end):
    """The last time from start to end at which |value - final| > band."""
    found = None
    for k in range(1, len(times)):
        if times[k] < start or times[k] > end:
            continue
        a, b = abs(values[k - 1] - final) - band, abs(values[k] - final) - band
        if a > 0 and b <= 0:
            found = times[k - 1] + a / (a - b) * (times[k] - times[k - 1])
        elif b > 0:
            found = None
    return found


def rising_edge(times, values, level, what):
    for k in range(1, len(times)):
        if values[k - 1] < level <= values[k]:
            return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) \
                * (times[k] - times[k - 1])
    raise Failure("%s never rises through %s" % (what, fmt(level)))

# ------------------------------------------------------------------------------
# Small linear algebra
# ------------------------------------------------------------------------------
def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system fails."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise Failure("singular fit (column %d)" % col)
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


# ------------------------------------------------------------------------------
# point: the working point at one time
# ------------------------------------------------------------------------------
def kind_point(arguments, report):
    files, options = parse_options(arguments, {
        "at": (1, REQUIRED), "y": (1, "v(xw.xt),v(xw.pg),v(xw.sg)"),
        "names": (1, "xt,pg,sg")}, 1)
    at      = number(options["at"], "--at")
    columns = options["y"].split(",")
    names   = options["names"].split(",")
    if len(columns) != len(names):
        raise Failure("--y and --names differ in length")
    table = Table(files[0])
    for column, name in zip(columns, names):
        times, values = trace(table, column)
        report.figure(name, segment_value(times, values, at, "%s %s" % (files[0], column)))

# ------------------------------------------------------------------------------
# fit: the model's parameters
# ------------------------------------------------------------------------------
def trim_steps(path):
    """op1's output current at every code: its LSB, the bits' weights, worst DNL."""
    table = Table(path)
    codes = table.real("code")
    drive = table.real("i_src")
    if len(codes) != CODES or any(c != k for k, c in enumerate(codes)):
        raise Failure("%s: codes 0 to %d in order expected" % (path, CODES - 1))
    lsb = (drive[CODES - 1] - drive[0]) / (CODES - 1)
    if lsb <= 0:
        raise Failure("%s: op1's output current does not rise with the code "
                      "(%s A from code 0 to 63)" % (path, fmt(drive[CODES - 1] - drive[0])))
    weights = [(drive[2 ** k] - drive[0]) / lsb for k in range(6)]
    dnl     = [(drive[k + 1] - drive[k]) / lsb - 1 for k in range(CODES - 1)]
    worst   = max(range(CODES - 1), key=lambda k: abs(dnl[k]))
    return drive, lsb, weights, dnl[worst], worst


def v_trim(code, v_lsb, weights):
    return v_lsb * (sum(w for k, w in enumerate(weights) if code >> k & 1) - 32.0)


def kind_fit(arguments, report):
    _, options = parse_options(arguments, {
        "core": (3, REQUIRED), "line": (1, REQUIRED), "op1": (1, REQUIRED),
        "gm": (1, REQUIRED), "codes": (3, REQUIRED), "ends": (3, REQUIRED),
        "vdd": (1, REQUIRED), "line-vdd": (1, REQUIRED), "corner-temp": (1, REQUIRED),
        "params": (1, REQUIRED)}, 0)
    codes = [number(c, "--codes") for c in options["codes"]]
    ends  = [number(t, "--ends") for t in options["ends"]]
    vdd, line_vdd = number(options["vdd"], "--vdd"), number(options["line-vdd"], "--line-vdd")
    corner_temp   = number(options["corner-temp"], "--corner-temp")
    if any(c != int(c) or not 0 <= c < CODES for c in codes) or len(set(codes)) != 3:
        raise Failure("--codes must be three different codes from 0 to 63")
    codes = [int(c) for c in codes]
    if not 0 < ends[0] < ends[1] < ends[2]:
        raise Failure("--ends must rise from above 0")
    if line_vdd == vdd:
        raise Failure("--line-vdd must differ from --vdd")
    if corner_temp not in TEMPERATURES:
        raise Failure("the corner's temperature %s C is not one of the block runs' %s"
                      % (fmt(corner_temp), ", ".join(fmt(t) for t in TEMPERATURES)))
    corner = TEMPERATURES.index(corner_temp)

    # trim DAC and op1, referred to op1's input
    drive, lsb, weights, dnl, dnl_code = trim_steps(options["op1"])
    gm_table = Table(options["gm"])
    steps, currents = gm_table.real("dv"), gm_table.real("i_gm")
    if len(steps) != 2 or steps[1] <= steps[0]:
        raise Failure("%s: two rising input steps expected" % options["gm"])
    gm = (currents[1] - currents[0]) / (steps[1] - steps[0])
    if gm <= 0:
        raise Failure("op1's transconductance is %s A/V, not positive" % fmt(gm))
    v_lsb = lsb / gm
    v_cal = drive[32] / gm - v_trim(32, v_lsb, weights)
    report.figure("trim_dnl_lsb", abs(dnl))
    report.integer("trim_dnl_code", dnl_code)
    report.figure("v_lsb_uv", v_lsb * 1e6)
    offsets = [v_trim(c, v_lsb, weights) for c in codes]
    if min(abs(x - y) for x, y in ((offsets[0], offsets[1]), (offsets[1], offsets[2]),
                                   (offsets[0], offsets[2]))) < 0.5 * v_lsb:
        raise Failure("two of codes %s lie within half an LSB of each other in op1's "
                      "output current: no gain from the block runs" % codes)

    # each temperature: VREF = c0 + g x + h x^2 through the three codes, x the
    # code's offset at op1's input
    cores, gains, bends, vbe, tables, segments = [], [], [], [], [], []
    for path, temp in zip(options["core"], TEMPERATURES):
        table = Table(path)
        times, vref = trace(table, "v(vref)")
        _, vx = trace(table, "v(xw.x)")
        values = [segment_value(times, vref, t, "VREF at code %d, %s C" % (c, fmt(temp)))
                  for c, t in zip(codes, ends)]
        c0, g, h = solve([[1, x, x * x] for x in offsets], values)
        cores.append(c0)
        gains.append(g)
        bends.append(h)
        vbe.append(segment_value(times, vx, ends[1], "V(X) at %s C" % fmt(temp)))
        tables.append((times, vref, table))
        segments.append(values)
    kelvin = [t + 273.15 for t in TEMPERATURES]
    vts    = [K_OVER_Q * t for t in kelvin]
    dts    = [t - T0 for t in kelvin]

    # op1's offset to VREF, each quadratic in temperature through the three runs
    g0, g1, g2 = solve([[1, d, d * d] for d in dts], gains)
    h0, h1, h2 = solve([[1, d, d * d] for d in dts], bends)
    g1, g2 = g1 / g0, g2 / g0
    report.figure("lsb_mv", gains[corner] * v_lsb * 1e3)

    # Q1's V_BE: vg0 (1 - T/T0) + vbe0 T/T0 - (eta - 1) V_T ln(T/T0)
    vg0, vbe0, eta_less = solve([[1 - t / T0, t / T0, -vt * math.log(t / T0)]
                                 for t, vt in zip(kelvin, vts)], vbe)
    eta = eta_less + 1

    # VREF = RF (V_BE/R2 + V_T ln 8 / (R1 (1 - SUB))) + v_sys (1 + ...), x = 0.
    # RF/R2 is the drawn ratio (one resistor type and width, so their
    # temperature coefficients cancel); the PTAT gain and a quadratic v_sys(T),
    # for the subtraction mirror's ratio and op2's offset over temperature, go
    # through the three runs.
    rf    = RF_OVER_R2 * R2_DRAWN
    b, v_sys, v_sys2 = solve([[vt * math.log(N_AREA), 1, d * d] for vt, d in zip(vts, dts)],
                             [c - RF_OVER_R2 * x for c, x in zip(cores, vbe)])
    r1    = rf / (b * (1 - SUB))
    report.figure("v_sys_mv", v_sys * 1e3)
    report.figure("v_sys2_uv_per_k2", v_sys2 * 1e6)
    vref_a = [values[0] for values in segments]
    vref_m = [values[1] for values in segments]
    split, middle = ends[0], ends[1]

    # line slope, at the corner's temperature and code A
    line = Table(options["line"])
    times, vref = trace(line, "v(vref)")
    vref_line = segment_value(times, vref, split, "VREF at %s V" % fmt(line_vdd))
    k_line = (vref_line - vref_a[corner]) / (line_vdd - vdd)
    report.figure("line_mv_per_v", k_line * 1e3)

    # timing at the corner's temperature: core up after the supply passes 90 %,
    # VREF within 0.5 % after it, and the code step's settling
    times, vref, table = tables[corner]
    _, supply = trace(table, "v(vdd)")
    _, up     = trace(table, "v(up)")
    t_supply  = rising_edge(times, supply, 0.9 * vdd, "the supply")
    t_up      = rising_edge(times, up, 0.5 * vdd, "UP")
    t_band    = last_time_outside(times, vref, vref_a[corner], 0.005 * vref_a[corner], t_up, split)
    if t_band is None:
        t_band = t_up
    step      = vref_m[corner] - vref_a[corner]
    t_step    = last_time_outside(times, vref, vref_m[corner], abs(step) * math.exp(-2),
                                  split, middle)
    if t_step is None or t_step <= split:
        raise Failure("VREF's step from code %d to %d gives no settling time"
                      % (codes[0], codes[1]))
    tau_up  = max(t_band - t_up, 1e-9) / math.log(200)
    tau_cal = (t_step - split) / 2
    report.figure("t_up_us", (t_up - t_supply) * 1e6)
    report.figure("tau_up_us", tau_up * 1e6)
    report.figure("tau_cal_us", tau_cal * 1e6)

    params = [("vbe0", vbe0), ("vg0", vg0), ("eta", eta), ("r2", R2_DRAWN), ("r1", r1),
              ("rf", rf), ("v_sys", v_sys), ("v_sys2", v_sys2), ("vdd0", vdd), ("k_line", k_line),
              ("g0", g0), ("g1", g1), ("g2", g2), ("h0", h0), ("h1", h1), ("h2", h2),
              ("v_lsb", v_lsb)] \
        + [("w%d" % k, w) for k, w in enumerate(weights)] \
        + [("v_cal", v_cal), ("gm1", gm),
           ("t_up", (t_up - t_supply) * 1e9), ("tau_up", tau_up * 1e9),
           ("tau_cal", tau_cal * 1e9)]
    for name, value in params:
        if not math.isfinite(value):
            raise Failure("parameter %s is not finite" % name)
    with open(options["params"], "w", encoding="ascii") as handle:
        for name, value in params:
            handle.write("+%s=%.9g\n" % (name, value))

# ------------------------------------------------------------------------------
# compare: the model against the calibrated whole circuit
# ------------------------------------------------------------------------------
MODEL_NAMES = ("model_vref_m40", "model_vref_27", "model_vref_125")


def read_model_log(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror or error))
    values = {}
    for line in lines:
        if " = " in line and line.startswith("model_"):
            name, text = line.split(" = ", 1)
            values[name.strip()] = number(text.strip(), "%s: %s" % (path, name))
    for name in MODEL_NAMES + ("model_code", "model_t_ready_us"):
        if name not in values:
            raise Failure("%s has no line '%s = ...'" % (path, name))
    return values


def kind_compare(arguments, report):
    _, options = parse_options(arguments, {
        "model": (1, REQUIRED), "circuit": (3, REQUIRED),
        "circuit-code": (1, REQUIRED)}, 0)
    model = read_model_log(options["model"])
    code  = number(options["circuit-code"], "--circuit-code")
    errors = []
    for path, name, temp in zip(options["circuit"], MODEL_NAMES, TEMPERATURES):
        times, vref = trace(Table(path), "v(vref)")
        circuit = segment_value(times, vref, times[-1], "%s VREF" % path)
        error   = (model[name] - circuit) * 1e3
        report.figure("circuit_" + name[6:], circuit)
        report.figure(name[6:].replace("vref", "err_mv"), error)
        errors.append(abs(error))
    report.integer("model_code", int(model["model_code"]))
    report.integer("circuit_code", int(code))
    report.figure("model_t_ready_us", model["model_t_ready_us"])
    report.figure("err_mv", max(errors))

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
KINDS = {"point": kind_point, "fit": kind_fit, "compare": kind_compare}


def main(arguments):
    if not arguments or arguments[0] not in KINDS:
        print("model_fit: usage: model_fit.py {%s} ARGS... (see the file's head)"
              % "|".join(KINDS), file=sys.stderr)
        return 2
    report = Report(arguments[0])
    try:
        KINDS[arguments[0]](arguments[1:], report)
    except Failure as failure:
        report.fail_later(str(failure))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
