#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py -- the datasheet's generated tables from a signoff run
# ==============================================================================
"""The datasheet's results and mismatch tables, from a signoff run.

usage: datasheet_tables.py SPEC_DIR --run TEXT --trim-lsb-uv UV
           [--awaiting ROW ...] [--config signoff/wetgap.toml]
           [--datasheet doc/datasheet.md]

SPEC_DIR is the spec folder of `signoff run signoff/wetgap.toml`; TEXT names
that run in the datasheet. Rewrites two blocks of the datasheet:

    <!-- results: ... -->  ...  <!-- end results -->
        every row of the configuration at every corner, from SPEC_DIR/values.csv,
        with the netlist that values.csv names; a row over mismatch samples with
        no statistic (every sample must hold it) gives its worst sample
    <!-- mismatch: ... --> ...  <!-- end mismatch -->
        VREF before and after calibration and the SAR's code over the mc bench's
        sample folders (SPEC_DIR/mc/CORNER_sample_N/command.log); op1's offset
        spread is the code spread times UV, one trim LSB at op1's input

A row named by --awaiting reads "(next CI run)" where values.csv has none of
its figures. A row over mismatch samples that signoff gave no figure reads
"no figure", and the mismatch block gives the spread over the samples that ran;
a sample that gave no figure is counted and named there. Anything else missing
or garbled (a file, a row, a corner, a value, a marker) exits 1 with one line
on stderr, and the datasheet is left as it was.
"""
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# values.csv as signoff writes it
HEADER   = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")

# the mc bench's figures
MC_BENCH  = "mc"
AFTER     = "vref"
BEFORE    = "vref_uncal"
CODE      = "code"
MID_CODE  = 32
CODE_TOP  = 63

AWAITING_TEXT  = "(next CI run)"
NO_FIGURE_TEXT = "no figure"
DASH           = "\u2014"


class Failure(Exception):
    pass


def fail(text):
    raise Failure(text)


# ------------------------------------------------------------------------------
# Configuration: corners and rows
# ------------------------------------------------------------------------------
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        fail("cannot read %s (%s)" % (path, error.strerror))
    except tomllib.TOMLDecodeError as error:
        fail("%s is not TOML (%s)" % (path, error))


def load_config(path):
    """Corners and rows of a configuration and the files it includes, in signoff's order."""
    top      = load_toml(path)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [load_toml(os.path.join(ROOT, name)) for name in includes] + [top]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    processes = {corner["name"]: corner.get("process") for part in parts for corner in part.get("corner", [])}
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners:
        fail("%s names no corner" % path)
    if not rows:
        fail("%s holds no row" % path)
    typical = [name for name in corners if processes[name] == "tt"]
    if len(typical) != 1:
        fail("%s has %d corners of process tt; mismatch rows need one" % (path, len(typical)))
    for row in rows:
        if "name" not in row:
            fail("%s: a row has no name" % path)
        if "corners" in row:
            unknown = [name for name in row["corners"] if name not in corners]
            if unknown:
                fail("row %s names unknown corners %s" % (row["name"], ", ".join(unknown)))
            row["_corners"] = list(row["corners"])
        elif "samples" in row:
            row["_corners"] = typical
        else:
            row["_corners"] = list(corners)
    names = [row["name"] for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        fail("%s defines rows %s twice" % (path, ", ".join(twice)))
    return corners, rows


def number(value):
    return "%g" % value


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = "%s to %s" % (number(low), number(high))
    elif high is not None:
        text = "at most %s" % number(high)
    elif low is not None:
        text = "at least %s" % number(low)
    else:
        text = "reported"
    if row.get("statistic"):
        text = "%s, %s" % (row["statistic"], text)
    return text + " (stretch)" * bool(row.get("stretch"))


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------
def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        fail("%s: '%s' is not a number" % (what, text))
    if not math.isfinite(value):
        fail("%s: '%s' is not a finite number" % (what, text))
    return value


def read_values(path, corners, rows):
    """{(row, corner): (value, netlist)} from values.csv, each line checked against the rows."""
    by_name = {row["name"]: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail("cannot read %s (%s)" % (path, error.strerror))
    # a field with a comma comes quoted (a spread row's place: "tt, sigma/mean of 50 samples")
    try:
        records = list(csv.reader(lines, strict=True))
    except csv.Error as error:
        fail("%s: not CSV (%s)" % (path, error))
    if not records or records[0] != HEADER:
        fail("%s: first line is not '%s'" % (path, ",".join(HEADER)))
    figures = {}
    for line_number, fields in enumerate(records[1:], start=2):
        what   = "%s line %d" % (os.path.basename(path), line_number)
        if len(fields) != len(HEADER):
            fail("%s: %d fields, expected %d" % (what, len(fields), len(HEADER)))
        name, where, value, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            fail("%s: row '%s' is in no row of the configuration" % (what, name))
        # the place is the corner and the row's points; after a comma, what a spread row spreads over
        place = where.split(",", 1)[0].split()
        if not place or place[0] not in corners:
            fail("%s: row %s at '%s', which names no corner" % (what, name, where))
        corner = place[0]
        if corner not in row["_corners"]:
            fail("%s: row %s at corner %s, outside its corners" % (what, name, corner))
        sample = None
        if per_sample(row):
            # a row that every sample must hold: signoff gives each sample's figure
            if len(place) < 3 or place[-2] != "sample":
                fail("%s: row %s at '%s', expected 'sample N' at its end" % (what, name, where))
            count = row["samples"]
            if not re.fullmatch(r"[1-9][0-9]*", place[-1]) or int(place[-1]) > count:
                fail("%s: row %s at '%s': '%s' is not a sample of 1 to %d" % (what, name, where, place[-1], count))
            sample, place = int(place[-1]), place[:-2]
        wanted = sorted("%s=%s" % (key, number(point)) for key, point in row.get("at", {}).items())
        got    = sorted("%s=%s" % (part.split("=", 1)[0], number(finite(part.split("=", 1)[1], what)))
                        if "=" in part else part for part in place[1:])
        if got != wanted:
            fail("%s: row %s at '%s', expected its point %s" % (what, name, where, " ".join(wanted) or "none"))
        if unit != row.get("unit", ""):
            fail("%s: row %s in '%s', expected '%s'" % (what, name, unit, row.get("unit", "")))
        if netlist not in NETLISTS:
            fail("%s: netlist '%s' is none of %s" % (what, netlist, ", ".join(NETLISTS)))
        figure = (finite(value, "%s, row %s" % (what, name)), netlist)
        if sample is None:
            if (name, corner) in figures:
                fail("%s: row %s at corner %s again" % (what, name, corner))
            figures[(name, corner)] = figure
        else:
            by_sample = figures.setdefault((name, corner), {})
            if sample in by_sample:
                fail("%s: row %s at corner %s, sample %d again" % (what, name, corner, sample))
            by_sample[sample] = figure
    return figures


def per_sample(row):
    """A row over mismatch samples with no statistic: every sample must hold it."""
    return "samples" in row and not row.get("statistic")


def worst_of(row, by_sample):
    """The sample's figure furthest to the wrong side: the highest under a lone max, the
    lowest under a lone min, the furthest from the middle of a range; None if unbounded."""
    values = [value for value, _ in by_sample.values()]
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    return None


def sampled_text(row, by_sample):
    values = [value for value, _ in by_sample.values()]
    count, ran = row["samples"], len(by_sample)
    of = ("%d" % ran) if ran == count else ("%d of %d" % (ran, count))
    worst = worst_of(row, by_sample)
    if worst is None:
        return "%s to %s (%s samples)" % (figure_text(min(values)), figure_text(max(values)), of)
    return "%s (worst of %s)" % (figure_text(worst), of)


def figure_text(value):
    text = "%.4g" % value
    return "0" if text == "-0" else text


def results_block(run, corners, rows, figures, awaiting):
    unknown = [name for name in awaiting if name not in [row["name"] for row in rows]]
    if unknown:
        fail("--awaiting names no row of the configuration: %s" % ", ".join(unknown))
    table, missing_sampled = [], []
    for row in rows:
        name  = row["name"]
        found = [corner for corner in row["_corners"] if (name, corner) in figures]
        if not found:
            if name in awaiting:
                state = AWAITING_TEXT
            elif "samples" in row:
                state = NO_FIGURE_TEXT
                missing_sampled.append(name)
            else:
                fail("values.csv has no figure of row %s" % name)
        elif len(found) != len(row["_corners"]):
            absent = [corner for corner in row["_corners"] if corner not in found]
            fail("values.csv has row %s at %s but not at %s" % (name, ", ".join(found), ", ".join(absent)))
        else:
            state = None
        cells = []
        for corner in corners:
            if corner not in row["_corners"]:
                cells.append(DASH)
            elif state:
                cells.append(state)
            elif per_sample(row):
                cells.append(sampled_text(row, figures[(name, corner)]))
            else:
                cells.append(figure_text(figures[(name, corner)][0]))
        if state:
            netlist = ""
        else:
            words = [sorted({word for _, word in figures[(name, corner)].values()}) if per_sample(row)
                     else [figures[(name, corner)][1]] for corner in row["_corners"]]
            words = [", ".join(word) for word in words]
            netlist = words[0] if len(set(words)) == 1 else ", ".join(
                "%s %s" % (corner, word) for corner, word in zip(row["_corners"], words))
        about = row.get("about", name).replace("|", "\\|")
        table.append([name, about, limit_text(row)] + cells + [row.get("unit", ""), netlist])
    intro = ("The table below holds signoff's figures from %s (its values.csv). Each row has "
             "one figure a corner and the netlist that values.csv names. A dash marks a corner "
             "outside the row's definition" % run)
    if awaiting:
        intro += ", and \"%s\" a row whose bench had not run" % AWAITING_TEXT
    intro += "."
    if any(per_sample(row) and isinstance(figures.get((row["name"], corner)), dict)
           for row in rows for corner in row["_corners"]):
        intro += (" A row that every mismatch sample must hold gives its worst sample, with the "
                  "number of samples that gave a figure.")
    lines = [intro, ""]
    lines += markdown_table(["Row", "Parameter", "Limit"] + corners + ["Unit", "Netlist"], table,
                            right=range(3, 3 + len(corners)))
    if missing_sampled:
        lines += ["", "Signoff gave no figure for these rows over mismatch samples: %s. Section 5 "
                      "gives VREF's spread over the samples that ran." % ", ".join(missing_sampled)]
    return lines


def markdown_table(header, body, right=()):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]

    def joined(cells):
        return "| " + " | ".join(cell.rjust(width) if column in right else cell.ljust(width)
                                 for column, (cell, width) in enumerate(zip(cells, widths))) + " |"
    rule = "|" + "|".join(("-" * (width + 1) + ":") if column in right else "-" * (width + 2)
                          for column, width in enumerate(widths)) + "|"
    return [joined(header), rule] + [joined(line) for line in body]


# ------------------------------------------------------------------------------
# The mc bench's samples
# ------------------------------------------------------------------------------
class Sample:
    def __init__(self, index, folder, before, after, code, rerun):
        self.index, self.folder = index, folder
        self.before, self.after, self.code, self.rerun = before, after, code, rerun


def mc_sample_count(rows):
    counts = [row.get("samples") for row in rows if row.get("figure") == "%s.%s" % (MC_BENCH, AFTER)]
    if len(counts) != 1 or not isinstance(counts[0], int) or counts[0] < 2:
        fail("the configuration has no single row on %s.%s with samples = N (N >= 2)" % (MC_BENCH, AFTER))
    return counts[0]


def read_samples(spec_dir, count):
    """(samples with figures, indices of samples with none, corner) from the mc folders."""
    bench_dir = os.path.join(spec_dir, MC_BENCH)
    try:
        folders = sorted(os.listdir(bench_dir))
    except OSError as error:
        fail("cannot read %s (%s)" % (bench_dir, error.strerror))
    found = {}
    for folder in folders:
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", folder)
        if not match:
            fail("%s: '%s' is not a CORNER_sample_N folder" % (bench_dir, folder))
        found[(match.group(1), int(match.group(2)))] = folder
    corners = sorted({corner for corner, _ in found})
    if len(corners) != 1:
        fail("%s holds samples of %d corners (%s); one expected" % (bench_dir, len(corners), ", ".join(corners)))
    corner  = corners[0]
    indices = sorted(index for _, index in found)
    if indices != list(range(1, count + 1)):
        fail("%s holds samples %s, expected 1 to %d" % (bench_dir, compact(indices), count))
    samples, empty = [], []
    for index in indices:
        folder = os.path.join(bench_dir, found[(corner, index)])
        values = log_figures(os.path.join(folder, "command.log"), (BEFORE, AFTER, CODE))
        if not values:
            empty.append(index)
            continue
        absent = [name for name in (BEFORE, AFTER, CODE) if name not in values]
        if absent:
            fail("%s/command.log gives %s but not %s" % (folder, ", ".join(sorted(values)), ", ".join(absent)))
        code = values[CODE]
        if code != round(code) or not 0 <= code <= CODE_TOP:
            fail("%s/command.log: code %s is not a code of 0 to %d" % (folder, figure_text(code), CODE_TOP))
        rerun = any(name.endswith("_stopped.log") for name in os.listdir(folder))
        samples.append(Sample(index, folder, values[BEFORE], values[AFTER], int(code), rerun))
    if len(samples) < 2:
        fail("%s: %d of %d samples gave figures; a spread needs two" % (bench_dir, len(samples), count))
    return samples, empty, corner


def log_figures(path, names):
    """The 'name = value' lines of a bench's log for the given names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail("cannot read %s (%s)" % (path, error.strerror))
    values = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in values:
            fail("%s: %s is printed twice" % (path, name))
        values[name] = finite(value.strip(), "%s, %s" % (path, name))
    return values


def compact(indices):
    return ", ".join(str(index) for index in indices) if indices else "none"


def samples_text(indices):
    return ("sample %d" % indices[0]) if len(indices) == 1 else "samples " + compact(indices)


def spread(values):
    mean  = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, sigma / mean


def lsb_at_vref(samples):
    """Least-squares slope of VREF before less after calibration against code - 32, V a code."""
    steps  = [sample.code - MID_CODE for sample in samples]
    shifts = [sample.before - sample.after for sample in samples]
    if len(set(steps)) < 2:
        fail("every sample found the same code; no step a code can be fitted")
    mean_step, mean_shift = statistics.fmean(steps), statistics.fmean(shifts)
    return (sum((step - mean_step) * (shift - mean_shift) for step, shift in zip(steps, shifts))
            / sum((step - mean_step) ** 2 for step in steps))


def mismatch_block(run, samples, empty, corner, count, lsb_uv):
    before = spread([sample.before * 1e3 for sample in samples])
    after  = spread([sample.after * 1e3 for sample in samples])
    codes  = [sample.code for sample in samples]
    code_mean, code_sigma = statistics.fmean(codes), statistics.stdev(codes)
    reruns = [sample.index for sample in samples if sample.rerun]
    intro = ("In %s the mc bench ran %d mismatch samples at %s. Of them, %d gave VREF before "
             "calibration (at CAL's rise, code %d), VREF after calibration and the SAR's code"
             % (run, count, corner, len(samples), MID_CODE))
    intro += ", and %s gave no figure." % samples_text(empty) if empty else ", every sample."
    if reruns:
        intro += (" The figures of %s come from the bench's rerun of a transient that stopped "
                  "(a *_stopped.log beside them)." % samples_text(reruns))
    intro += " Sigma is the samples' standard deviation (n - 1)."
    lines = [intro, ""]
    lines += markdown_table(["VREF", "Before calibration", "After calibration"], [
        ["mean (mV)",        "%.1f" % before[0],        "%.1f" % after[0]],
        ["sigma (mV)",       "%.2f" % before[1],        "%.2f" % after[1]],
        ["sigma/mean (%)",   "%.2f" % (before[2] * 100), "%.2f" % (after[2] * 100)],
        ["lowest (mV)",      "%.1f" % min(s.before * 1e3 for s in samples), "%.1f" % min(s.after * 1e3 for s in samples)],
        ["highest (mV)",     "%.1f" % max(s.before * 1e3 for s in samples), "%.1f" % max(s.after * 1e3 for s in samples)],
    ], right=(1, 2))
    lines += ["", "The SAR's codes over the same samples give op1's offset spread, at %s uV a code at "
                  "op1's input. The step a code at VREF is fitted over the samples, as VREF before less "
                  "after calibration against the code's distance from %d." % (number(lsb_uv), MID_CODE), ""]
    lines += markdown_table(["Figure", "Value"], [
        ["SAR code, mean (LSB)",                          "%.2f" % code_mean],
        ["SAR code, sigma (LSB)",                         "%.2f" % code_sigma],
        ["SAR code, lowest and highest",                  "%d and %d" % (min(codes), max(codes))],
        ["op1's input offset, sigma (mV)",                "%.3f" % (code_sigma * lsb_uv * 1e-3)],
        ["VREF step a code, fitted (mV)",                 "%.2f" % (lsb_at_vref(samples) * 1e3)],
    ], right=(1,))
    return lines


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
def replace_block(text, key, run, body):
    lines  = text.split("\n")
    starts = [n for n, line in enumerate(lines) if line.startswith("<!-- %s:" % key)]
    ends   = [n for n, line in enumerate(lines) if line == "<!-- end %s -->" % key]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        fail("the datasheet needs one '<!-- %s: ... -->' line and, after it, one '<!-- end %s -->' line "
             "(found %d and %d)" % (key, key, len(starts), len(ends)))
    head = "<!-- %s: generated by doc/datasheet_tables.py from %s -->" % (key, run)
    return "\n".join(lines[:starts[0]] + [head] + body + lines[ends[0]:])


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py", description=__doc__.splitlines()[0])
    parser.add_argument("spec_dir")
    parser.add_argument("--run", required=True)
    parser.add_argument("--trim-lsb-uv", type=float, required=True)
    parser.add_argument("--awaiting", action="append", default=[])
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "wetgap.toml"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.md"))
    arguments = parser.parse_args(argv)
    try:
        run = arguments.run.strip()
        if not run or "--" in run or "\n" in run:
            fail("--run must be one line of text without '--'")
        if not math.isfinite(arguments.trim_lsb_uv) or arguments.trim_lsb_uv <= 0:
            fail("--trim-lsb-uv must be a positive number")
        corners, rows = load_config(arguments.config)
        figures = read_values(os.path.join(arguments.spec_dir, "values.csv"), corners, rows)
        count   = mc_sample_count(rows)
        samples, empty, corner = read_samples(arguments.spec_dir, count)
        try:
            with open(arguments.datasheet) as handle:
                text = handle.read()
        except OSError as error:
            fail("cannot read %s (%s)" % (arguments.datasheet, error.strerror))
        text = replace_block(text, "results", run, results_block(run, corners, rows, figures, arguments.awaiting))
        text = replace_block(text, "mismatch", run,
                             mismatch_block(run, samples, empty, corner, count, arguments.trim_lsb_uv))
    except Failure as error:
        print("datasheet_tables: %s" % error, file=sys.stderr)
        return 1
    partial = arguments.datasheet + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, arguments.datasheet)
    print("datasheet_tables: wrote %s from %s" % (arguments.datasheet, run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
