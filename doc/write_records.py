# ==============================================================================
# write_records.py -- doc/model-records.md from the model records
# ==============================================================================
"""doc/model-records.md from build/records/ (model/records.sh).

usage: write_records.py RECORDS_DIR OUT_MD
Every corner folder in RECORDS_DIR gives its records; a record that could not
run (RECORD.failed) is written down with its reason. A figure file with a
missing or garbled line fails, and nothing is written.
"""
import csv
import os
import re
import sys

CORNERS  = ("tt", "ss_cold", "ff_hot")
RECORDS  = ("trim", "offsets", "mismatch")
LINE     = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
RUN_LINE = re.compile(r"^([a-z_0-9]+) = (.*)$")
TEMPERATURE_NAMES = (("m40", "-40"), ("27", "27"), ("125", "125"))
NEEDED = {
    "trim": [f + "_" + t for t, _ in TEMPERATURE_NAMES
             for f in ("lsb_mv", "step_min_lsb", "step_max_lsb", "dnl_worst_lsb", "dnl_worst_code",
                       "inl_worst_lsb", "inl_worst_code", "monotonic")]
            + ["dnl_worst_lsb", "inl_worst_lsb", "monotonic"],
    "offsets": ["cases", "cases_in_range", "v_cal_lsb", "no_ready", "code_misses",
                "code_error_worst", "code_error_worst_sigmas", "codes_below_ideal",
                "codes_above_ideal", "vos_range_low_mv",
                "vos_range_high_mv", "ready_misses", "ready_error_worst_pct",
                "ready_error_worst_sigmas", "t_ready_min_us", "t_ready_max_us",
                "vref_error_min_mv", "vref_error_max_mv", "vref_error_worst_in_range_mv",
                "vref_misses", "vref_misses_in_range"],
    "mismatch": ["samples", "no_ready", "vos_mean_mv", "vos_sigma_mv", "vref_mean_v",
                 "vref_sigma_mv", "sigma_over_mean", "vref_code32_mean_v", "vref_code32_sigma_mv",
                 "sigma_over_mean_code32", "code_min", "code_max", "rail_codes",
                 "vref_error_worst_mv"],
}
RUN_NEEDED = ("corner", "vdd", "temp_c", "params", "params_sha256", "commit", "date", "wall_s")


class Failure(Exception):
    """A record folder that cannot be read."""


def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror or error))


def read_figures(path, needed):
    figures = {}
    for index, line in enumerate(read_lines(path), start=1):
        found = LINE.match(line)
        if not found:
            raise Failure("%s line %d: '%s' is not 'name = number'" % (path, index, line))
        figures[found.group(1)] = float(found.group(2))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise Failure("%s lacks %s" % (path, ", ".join(missing)))
    return figures


def read_run(path):
    run = {}
    for index, line in enumerate(read_lines(path), start=1):
        found = RUN_LINE.match(line)
        if not found:
            raise Failure("%s line %d: '%s' is not 'name = value'" % (path, index, line))
        run[found.group(1)] = found.group(2)
    missing = [name for name in RUN_NEEDED if name not in run]
    if missing:
        raise Failure("%s lacks %s" % (path, ", ".join(missing)))
    return run


def read_table(path):
    try:
        with open(path, encoding="ascii", errors="replace", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise Failure("cannot read %s: %s" % (path, error.strerror or error))
    if not rows:
        raise Failure("%s holds no rows" % path)
    return rows


def collect(folder):
    """corner -> record -> ('done', run, figures, table) or ('failed', reason)."""
    found = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner)
        if not os.path.isdir(path):
            continue
        for record in RECORDS:
            base = os.path.join(path, record)
            if os.path.exists(base + ".failed"):
                reason = " ".join(read_lines(base + ".failed")).strip() or "no reason written"
                found.setdefault(corner, {})[record] = ("failed", reason)
            elif os.path.exists(base + ".txt"):
                entry = ("done", read_run(base + ".run"), read_figures(base + ".txt", NEEDED[record]),
                         read_table(base + ".csv"))
                if record == "mismatch":
                    entry += (read_table(os.path.join(path, "mismatch_codes.csv")),)
                found.setdefault(corner, {})[record] = entry
    if not found:
        raise Failure("%s holds no record of %s" % (folder, ", ".join(CORNERS)))
    return found

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
def number(value, digits=4):
    return "%.*g" % (digits, value)


def whole(value):
    return "%d" % round(value)


SOURCE_RUN = None    # the run's name, where make model-records is given one


def run_name(params, corner):
    """The run a sign-off or bench folder's parameter set came from."""
    if SOURCE_RUN:
        return "the model bench's parameters from %s at corner %s" % (SOURCE_RUN, corner)
    parts = params.replace("\\", "/").split("/")
    tail  = ["spec", "model", corner, "model_params.txt"]
    if parts[-4:] == tail and len(parts) > 4:
        run = parts[:-4]
        if "build" in run:
            run = run[run.index("build"):]
        return "the model bench's parameters from run `%s` at corner %s" % ("/".join(run), corner)
    if "tests" in parts:
        parts = parts[parts.index("tests"):]
    return "the parameter set `%s`" % "/".join(parts)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def section_sets(found):
    out = ["## 1. Parameter sets", "",
           "Each corner's records ran on one set of the model's parameters, fitted by the "
           "model bench from block runs at that corner:", ""]
    rows = []
    for corner in CORNERS:
        groups = []
        for record in RECORDS:
            entry = found.get(corner, {}).get(record)
            if entry is None:
                line = ["not run", "", "", ""]
            elif entry[0] == "failed":
                line = ["not recorded: " + entry[1], "", "", ""]
            else:
                run = entry[1]
                line = ["%s V, %s C; %s" % (run["vdd"], run["temp_c"], run_name(run["params"], corner)),
                        run["params_sha256"][:12], run["commit"][:12] + run["commit"][40:],
                        run["date"][:10]]
            if groups and groups[-1][1] == line:
                groups[-1][0].append(record)
            else:
                groups.append(([record], line))
        rows += [[corner, ", ".join(names)] + line for names, line in groups]
    return out + table(["Corner", "Records", "Supply, temperature; parameters", "sha256",
                        "Commit", "Recorded (UTC)"], rows) + [""]


def done(found, record):
    return [(c, found[c][record]) for c in CORNERS
            if c in found and record in found[c] and found[c][record][0] == "done"]


def section_trim(found):
    out = ["## 2. Trim sweep", "",
           "VREF is the model's static value at each of the 64 codes, CAL low and op1's offset "
           "zero, at the corner's supply. The LSB is the end-point step (VREF(63) - VREF(0))/63, "
           "negative where VREF falls as the code rises; a step is the change from code k to "
           "k + 1 in that LSB, named by k; DNL is the step less one; INL is the distance from "
           "the end-point line. The sweep is monotonic when every step is positive. The worst "
           "DNL and INL are the largest in magnitude, sign kept. The model's VREF holds a term in "
           "the square of op1's input (its offset plus the trim), which bends a sweep away from "
           "the end-point line:", ""]
    rows = []
    for corner, entry in done(found, "trim"):
        figures = entry[2]
        for name, label in TEMPERATURE_NAMES:
            rows.append([corner, label, number(figures["lsb_mv_" + name]),
                         number(figures["step_min_lsb_" + name]) + " to "
                         + number(figures["step_max_lsb_" + name]),
                         "%s at %s" % (number(figures["dnl_worst_lsb_" + name], 3),
                                       whole(figures["dnl_worst_code_" + name])),
                         "%s at %s" % (number(figures["inl_worst_lsb_" + name], 3),
                                       whole(figures["inl_worst_code_" + name])),
                         "yes" if figures["monotonic_" + name] else "**no**"])
    if not rows:
        return out[:2] + ["Not recorded at any corner (section 1).", ""]
    out += table(["Corner", "Temperature, C", "LSB, mV", "Steps, LSB", "Worst DNL, LSB (code)",
                  "Worst INL, LSB (code)", "Monotonic"], rows) + [""]
    bad = ["%s at %s C" % (c, label) for c, e in done(found, "trim")
           for name, label in TEMPERATURE_NAMES if not e[2]["monotonic_" + name]]
    out.append("Not monotonic: " + ", ".join(bad) + "." if bad else
               "Every sweep recorded is monotonic.")
    return out + [""]


def section_offsets(found):
    out = ["## 3. Calibration over op1's offset", "",
           "One whole power-up (10 us supply ramp, the SAR logic, 1 MHz clock) for each of "
           "161 offsets of op1 from -8 to +8 sigma (sigma 0.7 mV) at the corner's supply and "
           "temperature. The ideal code is the one whose residual offset as the comparator sees "
           "it in CAL (op1's offset, the model's v_cal and the trim) is nearest zero; an offset "
           "is in the range when that residual changes sign within codes 0 to 63. The final "
           "VREF is the model's static value at the code found. A code miss is a search that "
           "ends more than 1 LSB from the ideal code in the range, a READY miss a VREF at "
           "READY's rise more than 0.5 % from the final VREF; a power-up without READY counts "
           "as both. The last column counts final VREFs more than 12 mV from 600 mV, the "
           "specification's limit after calibration, over all offsets and within the range. The "
           "search keeps a bit while the comparator sees a negative residual, so it ends on the "
           "highest code below the residual's zero, one below the ideal code when the zero lies "
           "nearer the code above:", ""]
    rows = []
    for corner, entry in done(found, "offsets"):
        f = entry[2]
        rows.append([corner, whole(f["cases"]),
                     "%s (%s to %s mV)" % (whole(f["cases_in_range"]), number(f["vos_range_low_mv"]),
                                            number(f["vos_range_high_mv"])),
                     whole(f["code_misses"]),
                     "%+d at %s sigma" % (round(f["code_error_worst"]),
                                          number(f["code_error_worst_sigmas"])),
                     "%s / %s" % (whole(f["codes_below_ideal"]), whole(f["codes_above_ideal"])),
                     whole(f["ready_misses"]),
                     "%s at %s sigma" % (number(f["ready_error_worst_pct"], 3),
                                         number(f["ready_error_worst_sigmas"])),
                     whole(f["no_ready"]),
                     "%s to %s" % (number(f["t_ready_min_us"]), number(f["t_ready_max_us"])),
                     "%s (%s to %s)" % (number(f["vref_error_worst_in_range_mv"], 3),
                                        number(f["vref_error_min_mv"], 3),
                                        number(f["vref_error_max_mv"], 3)),
                     "%s (%s)" % (whole(f["vref_misses"]), whole(f["vref_misses_in_range"]))])
    if not rows:
        return out[:2] + ["Not recorded at any corner (section 1).", ""]
    out += table(["Corner", "Cases", "In range", "Code misses", "Worst code error, LSB",
                  "Below / above ideal", "READY misses", "Worst VREF at READY, %", "No READY", "READY time, us",
                  "VREF - 600 mV in range, mV (all)", "Beyond 12 mV (in range)"], rows) + [""]
    misses = []
    for corner, entry in done(found, "offsets"):
        for row in entry[3]:
            if row["code_miss"] == "1" or row["ready_miss"] == "1":
                misses.append([corner, row["sigmas"], "%.4g" % (float(row["vos_v"]) * 1e3),
                               row["ideal_code"], row["code"], row["ready"],
                               row["ready_error_pct"] or "no READY"])
    if misses:
        out += ["The cases that missed:", ""]
        out += table(["Corner", "Offset, sigma", "Offset, mV", "Ideal code", "Code", "READY",
                      "VREF at READY, %"], misses)
    else:
        out.append("No case missed the ideal code or the READY band at any corner recorded.")
    out += ["", "The v_cal of each set, in LSB: " + ", ".join(
        "%s %s" % (c, number(e[2]["v_cal_lsb"], 3)) for c, e in done(found, "offsets")) + ".", ""]
    return out


def section_mismatch(found):
    out = ["## 4. Mismatch of op1's offset", "",
           "1000 fixed-seed Gaussian draws of op1's offset (sigma 0.7 mV, seed 20261226 in "
           "model/records_tb.sv), each a whole power-up at the corner's supply and temperature. "
           "The model carries op1's offset alone, not the mirrors' or the bipolars' mismatch: "
           "the spread after calibration below is the trim's quantisation and the offset's gain "
           "to VREF only, so it is not the figure of the specification's row on VREF sigma "
           "after calibration, which the transistor benches make. Before calibration is code 32. "
           "Sigma is the sample standard deviation (n - 1):", ""]
    rows = []
    for corner, entry in done(found, "mismatch"):
        f = entry[2]
        rows.append([corner, whole(f["samples"]),
                     "%s / %s" % (number(f["vos_mean_mv"], 3), number(f["vos_sigma_mv"])),
                     "%s / %s" % (number(f["vref_mean_v"], 6), number(f["vref_sigma_mv"])),
                     number(f["sigma_over_mean"] * 100, 3),
                     "%s / %s" % (number(f["vref_code32_mean_v"], 6),
                                  number(f["vref_code32_sigma_mv"])),
                     number(f["sigma_over_mean_code32"] * 100, 3),
                     "%s to %s" % (whole(f["code_min"]), whole(f["code_max"])),
                     whole(f["rail_codes"]), whole(f["no_ready"]),
                     number(f["vref_error_worst_mv"], 3)])
    if not rows:
        return out[:2] + ["Not recorded at any corner (section 1).", ""]
    out += table(["Corner", "Samples", "Offset mean / sigma, mV", "Calibrated VREF mean, V / sigma, mV",
                  "Calibrated sigma/mean, %", "Code 32 VREF mean, V / sigma, mV",
                  "Code 32 sigma/mean, %", "Codes", "At code 0 or 63", "No READY",
                  "Worst VREF - 600 mV, mV"], rows) + [""]
    corners = done(found, "mismatch")
    counts  = {c: {int(r["code"]): int(r["count"]) for r in e[4]} for c, e in corners}
    used    = sorted({code for c in counts for code, n in counts[c].items() if n})
    out += ["The codes found, the number of samples at each (codes no sample reached are left out):", ""]
    out += table(["Code"] + [c for c, _ in corners],
                 [[str(code)] + [str(counts[c].get(code, 0)) for c, _ in corners] for code in used])
    return out + [""]


def section_open(found):
    out = ["## 5. Not recorded", ""]
    rows = []
    for corner in CORNERS:
        for record in RECORDS:
            entry = found.get(corner, {}).get(record)
            if entry is None:
                rows.append("- %s at %s: not run." % (record, corner))
            elif entry[0] == "failed":
                rows.append("- %s at %s: %s" % (record, corner, entry[1]))
    return out + (rows or ["Every record ran at every corner."]) + [""]


def write(found, path):
    lines = ["<!-- generated by doc/write_records.py from build/records/ (make model-records); "
             "do not edit -->", "", "# Wetgap model records", "",
             "Records too long for CI, made with the real-number model of the analog top "
             "(model/wetgap_model.sv) and the SAR logic (rtl/wetgap_ctrl.sv) in Icarus: the "
             "bench model/records_tb.sv, the figures model/records.py, the runs "
             "model/records.sh (`make model-records`). Every figure here comes from the model, "
             "not from the schematic or a layout. Misses are kept and listed.", ""]
    lines += section_sets(found) + section_trim(found) + section_offsets(found)
    lines += section_mismatch(found) + section_open(found)
    text = "\n".join(lines).rstrip() + "\n"
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


def main(arguments):
    global SOURCE_RUN
    if len(arguments) not in (2, 3):
        print("write_records: usage: write_records.py RECORDS_DIR OUT_MD [RUN_NAME]",
              file=sys.stderr)
        return 2
    if len(arguments) == 3:
        SOURCE_RUN = arguments[2]
    try:
        found = collect(arguments[0])
    except Failure as failure:
        print("write_records: %s" % failure, file=sys.stderr)
        return 1
    write(found, arguments[1])
    print("write_records: wrote %s" % arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
