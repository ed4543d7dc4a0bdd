# ==============================================================================
# records.py -- figures of the model records
# ==============================================================================
"""Figures of the model records (model/records_tb.sv's tables).

usage: records.py KIND ARGS...
  params   PARAMS --vdd V
  trim     BENCH_CSV --table OUT_CSV
  offsets  BENCH_CSV --params PARAMS --table OUT_CSV
  mismatch BENCH_CSV --table OUT_CSV --histogram OUT_CSV

Figures go to stdout as `name = number`; a failure exits non-zero with one
line on stderr.
"""
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
from measure import Failure, fmt, number, parse_options, run, REQUIRED  # noqa: E402

CODES        = 64
MID_CODE     = 32
TEMPERATURES = (-40.0, 27.0, 125.0)
TARGET       = 0.6            # V
READY_BAND   = 0.5            # %, VREF at READY against its final value
VREF_LIMIT   = 12.0           # mV, |VREF - 600 mV| (the specification's limit)
CODE_SLACK   = 1              # LSB, the search against the ideal code
SIGMA_VOS    = 0.7e-3         # V, op1's offset sigma
PARAMETER    = re.compile(r"^\+([a-z][a-z0-9_]*)=(\S+)$")
TRIM_NAMES   = ("v_lsb", "v_cal", "w0", "w1", "w2", "w3", "w4", "w5")
MODEL_NAMES  = ("vbe0", "vg0", "eta", "r2", "r1", "rf", "v_sys", "v_sys2", "vdd0", "k_line",
                "g0", "g1", "g2", "h0", "h1", "h2", "gm1", "t_up", "tau_up", "tau_cal") + TRIM_NAMES

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_params(path):
    """The model's +name=value lines; every line one parameter, none missing."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror or error))
    values = {}
    for index, line in enumerate(lines, start=1):
        found = PARAMETER.match(line.strip())
        if not found:
            raise Failure("%s line %d: '%s' is not +name=value" % (path, index, line))
        name = found.group(1)
        if name in values:
            raise Failure("%s line %d: %s given twice" % (path, index, name))
        values[name] = number(found.group(2), "%s line %d (%s)" % (path, index, name))
    missing = [name for name in MODEL_NAMES if name not in values]
    if missing:
        raise Failure("%s lacks %s" % (path, ", ".join(missing)))
    if values["v_lsb"] <= 0:
        raise Failure("%s: v_lsb is %s, not positive" % (path, fmt(values["v_lsb"])))
    return values


def read_csv(path, columns, blank=()):
    """Rows of numbers under exactly these column names; a cell may be empty
    only in a column of blank."""
    try:
        with open(path, encoding="ascii", errors="replace", newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror or error))
    while rows and not rows[-1]:
        rows.pop()
    if not rows:
        raise Failure("%s is empty" % path)
    if rows[0] != list(columns):
        raise Failure("%s: columns %s, %s expected" % (path, ",".join(rows[0]), ",".join(columns)))
    table = []
    for index, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(columns):
            raise Failure("%s line %d: %d cells under %d columns"
                          % (path, index, len(cells), len(columns)))
        row = {}
        for name, cell in zip(columns, cells):
            if cell == "" and name in blank:
                row[name] = None
            else:
                row[name] = number(cell, "%s line %d column %s" % (path, index, name))
        table.append(row)
    if not table:
        raise Failure("%s holds no rows" % path)
    return table


def write_csv(path, columns, rows):
    with open(path, "w", encoding="ascii", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow(["" if row[name] is None else
                             ("%.10g" % row[name] if isinstance(row[name], float) else row[name])
                             for name in columns])


def integral(value, what):
    if value != int(value):
        raise Failure("%s is %s, not a whole number" % (what, fmt(value)))
    return int(value)


def temperature_name(temp):
    return ("m%d" % -temp) if temp < 0 else ("%d" % temp)

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def worst(values):
    """(index, value) of the largest magnitude; the first of equals."""
    index = max(range(len(values)), key=lambda k: (abs(values[k]), -k))
    return index, values[index]


def linearity(vrefs):
    """Steps, DNL and INL in the end-point LSB. The step of code k is the step
    from k to k + 1; the LSB carries VREF's direction, so a monotonic sweep
    has every step positive."""
    if len(vrefs) != CODES:
        raise Failure("%d codes, %d expected" % (len(vrefs), CODES))
    lsb = (vrefs[-1] - vrefs[0]) / (CODES - 1)
    if lsb == 0:
        raise Failure("VREF is the same at codes 0 and %d: no LSB" % (CODES - 1))
    steps = [(vrefs[k + 1] - vrefs[k]) / lsb for k in range(CODES - 1)]
    dnl   = [step - 1 for step in steps]
    inl   = [(vrefs[k] - vrefs[0]) / lsb - k for k in range(CODES)]
    return lsb, steps, dnl, inl


def trim_offset(code, params):
    """The trim at op1's input, V; code 32 adds nothing."""
    units = sum(params["w%d" % k] for k in range(6) if code >> k & 1)
    return params["v_lsb"] * (units - MID_CODE)


def ideal_code(vos, params):
    """The code whose residual offset (vos + v_cal + trim, what the comparator
    sees in CAL) is nearest zero, and whether its zero lies within the codes."""
    residuals = [vos + params["v_cal"] + trim_offset(code, params) for code in range(CODES)]
    code = min(range(CODES), key=lambda c: (abs(residuals[c]), c))
    return code, min(residuals) <= 0 <= max(residuals)


def spread(values, what):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise Failure("%s: %d values, at least 2 needed" % (what, len(values)))
    average = sum(values) / len(values)
    return average, math.sqrt(sum((v - average) ** 2 for v in values) / (len(values) - 1))

# ------------------------------------------------------------------------------
# params: a parameter set fit for a corner
# ------------------------------------------------------------------------------
def kind_params(arguments, report):
    files, options = parse_options(arguments, {"vdd": (1, REQUIRED)}, 1)
    params = read_params(files[0])
    vdd = number(options["vdd"], "--vdd")
    if abs(params["vdd0"] - vdd) > 1e-6:
        raise Failure("%s was fitted at %s V, the corner's supply is %s V"
                      % (files[0], fmt(params["vdd0"]), fmt(vdd)))
    report.integer("parameters", len(params))
    report.figure("v_lsb_uv", params["v_lsb"] * 1e6)

# ------------------------------------------------------------------------------
# trim: VREF at every code
# ------------------------------------------------------------------------------
def kind_trim(arguments, report):
    files, options = parse_options(arguments, {"table": (1, REQUIRED)}, 1)
    rows = read_csv(files[0], ("temp_c", "code", "vref_v"))
    if len(rows) != len(TEMPERATURES) * CODES:
        raise Failure("%s: %d rows, %d expected" % (files[0], len(rows), len(TEMPERATURES) * CODES))
    out, summary = [], {"dnl": [], "inl": [], "monotonic": 1}
    for temp in TEMPERATURES:
        sweep = [r for r in rows if abs(r["temp_c"] - temp) < 1e-6]
        codes = [integral(r["code"], "%s C code" % fmt(temp)) for r in sweep]
        if codes != list(range(CODES)):
            raise Failure("%s: at %s C codes 0 to %d in order expected"
                          % (files[0], fmt(temp), CODES - 1))
        vrefs = [r["vref_v"] for r in sweep]
        lsb, steps, dnl, inl = linearity(vrefs)
        name = temperature_name(temp)
        dnl_code, dnl_worst = worst(dnl)
        inl_code, inl_worst = worst(inl)
        monotonic = int(all(step > 0 for step in steps))
        report.figure("lsb_mv_" + name, lsb * 1e3)
        report.figure("step_min_lsb_" + name, min(steps))
        report.figure("step_max_lsb_" + name, max(steps))
        report.figure("dnl_worst_lsb_" + name, dnl_worst)
        report.integer("dnl_worst_code_" + name, dnl_code)
        report.figure("inl_worst_lsb_" + name, inl_worst)
        report.integer("inl_worst_code_" + name, inl_code)
        report.integer("monotonic_" + name, monotonic)
        summary["dnl"].append(dnl_worst)
        summary["inl"].append(inl_worst)
        summary["monotonic"] &= monotonic
        for code in range(CODES):
            out.append({"temp_c": temp, "code": code, "vref_v": vrefs[code],
                        "step_lsb": steps[code] if code < CODES - 1 else None,
                        "dnl_lsb": dnl[code] if code < CODES - 1 else None,
                        "inl_lsb": inl[code]})
    report.figure("dnl_worst_lsb", worst(summary["dnl"])[1])
    report.figure("inl_worst_lsb", worst(summary["inl"])[1])
    report.integer("monotonic", summary["monotonic"])
    write_csv(options["table"], ("temp_c", "code", "vref_v", "step_lsb", "dnl_lsb", "inl_lsb"), out)

# ------------------------------------------------------------------------------
# offsets and mismatch: power-ups
# ------------------------------------------------------------------------------
POWER_UP = ("ready", "code", "t_ready_us", "vref_ready_v", "vref_final_v", "vref_code32_v")


def power_ups(path, head):
    rows = read_csv(path, (head, "vos_v") + POWER_UP, blank=("t_ready_us", "vref_ready_v"))
    for index, row in enumerate(rows, start=2):
        row["ready"] = integral(row["ready"], "%s line %d ready" % (path, index))
        row["code"]  = integral(row["code"], "%s line %d code" % (path, index))
        if row["ready"] not in (0, 1) or not 0 <= row["code"] < CODES:
            raise Failure("%s line %d: ready %d, code %d" % (path, index, row["ready"], row["code"]))
        if (row["t_ready_us"] is None) != (row["ready"] == 0) \
                or (row["vref_ready_v"] is None) != (row["ready"] == 0):
            raise Failure("%s line %d: READY's time and VREF are given if and only if "
                          "READY rose" % (path, index))
        if row["vref_final_v"] <= 0:
            raise Failure("%s line %d: final VREF %s V" % (path, index, fmt(row["vref_final_v"])))
        if row["ready"]:
            row["ready_error_pct"] = (row["vref_ready_v"] / row["vref_final_v"] - 1) * 100
        else:
            row["ready_error_pct"] = None
        row["vref_error_mv"] = (row["vref_final_v"] - TARGET) * 1e3
    return rows


def kind_offsets(arguments, report):
    files, options = parse_options(arguments, {"params": (1, REQUIRED), "table": (1, REQUIRED)}, 1)
    params = read_params(options["params"])
    rows   = power_ups(files[0], "sigmas")
    for index, row in enumerate(rows, start=2):
        if abs(row["sigmas"] * SIGMA_VOS - row["vos_v"]) > 1e-9:
            raise Failure("%s line %d: %s sigma is not %s V"
                          % (files[0], index, fmt(row["sigmas"]), fmt(row["vos_v"])))
        row["ideal_code"], inside = ideal_code(row["vos_v"], params)
        row["in_range"]   = int(inside)
        row["code_error"] = row["code"] - row["ideal_code"]
        # a power-up without READY misses both
        row["code_miss"]  = int(inside and (not row["ready"] or abs(row["code_error"]) > CODE_SLACK))
        row["ready_miss"] = int(not row["ready"] or abs(row["ready_error_pct"]) > READY_BAND)
        row["vref_miss"]  = int(abs(row["vref_error_mv"]) > VREF_LIMIT)
    inside = [r for r in rows if r["in_range"]]
    ready  = [r for r in rows if r["ready"]]
    report.integer("cases", len(rows))
    report.integer("cases_in_range", len(inside))
    report.figure("v_cal_lsb", params["v_cal"] / params["v_lsb"])
    report.integer("no_ready", len(rows) - len(ready))
    report.integer("code_misses", sum(r["code_miss"] for r in rows))
    if inside:
        index, error = worst([r["code_error"] for r in inside])
        report.integer("code_error_worst", error)
        report.figure("code_error_worst_sigmas", inside[index]["sigmas"])
        report.integer("codes_below_ideal", sum(1 for r in inside if r["code_error"] < 0))
        report.integer("codes_above_ideal", sum(1 for r in inside if r["code_error"] > 0))
        report.figure("vos_range_low_mv", min(r["vos_v"] for r in inside) * 1e3)
        report.figure("vos_range_high_mv", max(r["vos_v"] for r in inside) * 1e3)
    report.integer("ready_misses", sum(r["ready_miss"] for r in rows))
    if ready:
        index, error = worst([r["ready_error_pct"] for r in ready])
        report.figure("ready_error_worst_pct", error)
        report.figure("ready_error_worst_sigmas", ready[index]["sigmas"])
        report.figure("t_ready_min_us", min(r["t_ready_us"] for r in ready))
        report.figure("t_ready_max_us", max(r["t_ready_us"] for r in ready))
    report.figure("vref_error_min_mv", min(r["vref_error_mv"] for r in rows))
    report.figure("vref_error_max_mv", max(r["vref_error_mv"] for r in rows))
    if inside:
        report.figure("vref_error_worst_in_range_mv", worst([r["vref_error_mv"] for r in inside])[1])
    report.integer("vref_misses", sum(r["vref_miss"] for r in rows))
    report.integer("vref_misses_in_range", sum(r["vref_miss"] for r in inside))
    write_csv(options["table"],
              ("sigmas", "vos_v", "ideal_code", "in_range", "code", "code_error", "ready",
               "t_ready_us", "vref_ready_v", "vref_final_v", "ready_error_pct", "vref_error_mv",
               "vref_code32_v", "code_miss", "ready_miss", "vref_miss"), rows)


def kind_mismatch(arguments, report):
    files, options = parse_options(arguments, {"table": (1, REQUIRED),
                                               "histogram": (1, REQUIRED)}, 1)
    rows = power_ups(files[0], "sample")
    if [integral(r["sample"], "sample") for r in rows] != list(range(len(rows))):
        raise Failure("%s: samples 0 to %d in order expected" % (files[0], len(rows) - 1))
    vos_mean, vos_sigma = spread([r["vos_v"] for r in rows], "op1's offset")
    after_mean, after_sigma = spread([r["vref_final_v"] for r in rows], "VREF after calibration")
    before_mean, before_sigma = spread([r["vref_code32_v"] for r in rows], "VREF at code 32")
    counts = [0] * CODES
    for row in rows:
        counts[row["code"]] += 1
    codes = [r["code"] for r in rows]
    report.integer("samples", len(rows))
    report.integer("no_ready", sum(1 for r in rows if not r["ready"]))
    report.figure("vos_mean_mv", vos_mean * 1e3)
    report.figure("vos_sigma_mv", vos_sigma * 1e3)
    report.figure("vref_mean_v", after_mean)
    report.figure("vref_sigma_mv", after_sigma * 1e3)
    report.figure("sigma_over_mean", after_sigma / after_mean)
    report.figure("vref_code32_mean_v", before_mean)
    report.figure("vref_code32_sigma_mv", before_sigma * 1e3)
    report.figure("sigma_over_mean_code32", before_sigma / before_mean)
    report.integer("code_min", min(codes))
    report.integer("code_max", max(codes))
    report.integer("rail_codes", counts[0] + counts[CODES - 1])
    report.figure("vref_error_worst_mv", worst([r["vref_error_mv"] for r in rows])[1])
    write_csv(options["table"],
              ("sample", "vos_v", "ready", "code", "t_ready_us", "vref_ready_v", "vref_final_v",
               "ready_error_pct", "vref_error_mv", "vref_code32_v"), rows)
    write_csv(options["histogram"], ("code", "count"),
              [{"code": code, "count": counts[code]} for code in range(CODES)])

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
KINDS = {"params": kind_params, "trim": kind_trim, "offsets": kind_offsets,
         "mismatch": kind_mismatch}


def main(arguments):
    return run(KINDS, arguments, "records")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
