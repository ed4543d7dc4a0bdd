# ==============================================================================
# test_datasheet_tables.py -- known answers and bad input for doc/datasheet_tables.py
# ==============================================================================
"""Known answers and bad input for doc/datasheet_tables.py.

usage: /usr/bin/python3 tests/test_datasheet_tables.py
Each case copies tests/cases/datasheet/ to build/datasheet-tests/CASE/, may
break the copy, and runs datasheet_tables.py on it as make datasheet does.
Prints one line a case and `N passed, N failed`; exits non-zero on any failure.
"""
import os
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT  = os.path.join(ROOT, "doc", "datasheet_tables.py")
CASES   = os.path.join(ROOT, "tests", "cases", "datasheet")
CONFIG  = os.path.join(CASES, "config.toml")
WORK    = os.path.join(ROOT, "build", "datasheet-tests")
RUN     = "the test run"
LSB_UV  = "100"

sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import case, run_cases  # noqa: E402

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
class Copy:
    """The case folder copied to WORK/NAME: values.csv, mc/, datasheet.md."""

    def __init__(self, name):
        self.folder = os.path.join(WORK, name)
        shutil.copytree(CASES, self.folder)
        self.datasheet = os.path.join(self.folder, "datasheet.md")

    def path(self, *parts):
        return os.path.join(self.folder, *parts)

    def text(self, *parts):
        with open(self.path(*parts)) as handle:
            return handle.read()

    def write(self, text, *parts):
        with open(self.path(*parts), "w") as handle:
            handle.write(text)

    def replace(self, old, new, *parts):
        text = self.text(*parts)
        if old not in text:
            raise AssertionError("case set-up: '%s' not in %s" % (old, "/".join(parts)))
        self.write(text.replace(old, new, 1), *parts)

    def run(self, awaiting=("model_match",), extra=(), run=RUN, lsb=LSB_UV, config=CONFIG):
        arguments = [self.folder, "--run", run, "--trim-lsb-uv", lsb, "--config", config,
                     "--datasheet", self.datasheet]
        for name in awaiting:
            arguments += ["--awaiting", name]
        before = self.text("datasheet.md")
        done = subprocess.run([sys.executable, SCRIPT] + arguments + list(extra),
                              capture_output=True, text=True, timeout=60)
        return Result(done, before, self.text("datasheet.md"))


class Result:
    def __init__(self, done, before, after):
        self.status = done.returncode
        self.stderr = done.stderr.strip()
        self.before = before
        self.after  = after

    def passes(self):
        if self.status != 0:
            raise AssertionError("exit %d: %s" % (self.status, self.stderr))
        return self

    def fails(self, reason):
        if self.status == 0:
            raise AssertionError("exit 0, expected a failure saying '%s'" % reason)
        if reason not in self.stderr:
            raise AssertionError("stderr '%s' does not say '%s'" % (self.stderr, reason))
        if self.after != self.before:
            raise AssertionError("the datasheet changed although the run failed")
        return self

    def cells(self, first):
        """The cells of the table line whose first cell is FIRST."""
        found = [line for line in self.after.splitlines()
                 if line.startswith("|") and line.split("|")[1].strip() == first]
        if len(found) != 1:
            raise AssertionError("%d table lines start with '%s'" % (len(found), first))
        return [cell.strip() for cell in found[0].split("|")[1:-1]]

    def expect(self, first, *wanted):
        got = self.cells(first)[-len(wanted):]
        if got != list(wanted):
            raise AssertionError("'%s' reads %s, expected %s" % (first, got, list(wanted)))
        return self

    def row(self, name, tt, ss_cold, ff_hot, unit, netlist):
        """A results row: its corner cells, unit and netlist."""
        got = self.cells(name)[3:]
        wanted = [tt, ss_cold, ff_hot, unit, netlist]
        if got != wanted:
            raise AssertionError("row %s reads %s, expected %s" % (name, got, wanted))
        return self

    def says(self, text):
        if text not in self.after:
            raise AssertionError("the datasheet does not say '%s'" % text)
        return self


DASH = "\u2014"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@case
def results_known_answer():
    result = Copy("known").run().passes()
    result.row("tc", "4.279", "31.8", "37.26", "ppm/C", "schematic")
    result.row("psrr", "58.11", "74.01", "59.25", "dB", "schematic")
    result.row("idd", "21.66", DASH, DASH, "uA", "schematic")
    result.row("ready_vref", "-0.03258", "-0.01404", "-0.004804", "%", "schematic")
    result.row("line_reg", "0.05117", DASH, "0.09971", "%", "schematic")
    result.row("model_match", "(next CI run)", "(next CI run)", "(next CI run)", "mV", "")
    result.row("vref_sigma", "no figure", DASH, DASH, "", "")
    result.row("vref_sigma_uncal", "no figure", DASH, DASH, "", "")
    limits = {name: result.cells(name)[2] for name in ("tc", "psrr", "ready_vref", "vref_sigma", "vref_sigma_uncal")}
    wanted = {"tc": "at most 60", "psrr": "at least 45", "ready_vref": "-0.5 to 0.5",
              "vref_sigma": "sigma/mean, at most 0.008", "vref_sigma_uncal": "sigma/mean, reported (stretch)"}
    if limits != wanted:
        raise AssertionError("limits %s, expected %s" % (limits, wanted))
    result.expect("Row", "Row", "Parameter", "Limit", "tt", "ss_cold", "ff_hot", "Unit", "Netlist")
    result.says("<!-- results: generated by doc/datasheet_tables.py from the test run -->")


@case
def rows_in_the_configuration_order():
    """Included rows first, then the configuration's own, as signoff lists them."""
    after = Copy("order").run().passes().after
    names = [line.split("|")[1].strip() for line in after.split("<!-- end results")[0].splitlines()
             if line.startswith("| ") and not line.startswith("| Row")]
    wanted = ["tc", "vref_sigma", "psrr", "idd", "model_match", "vref_sigma_uncal", "ready_vref", "line_reg"]
    if names != wanted:
        raise AssertionError("rows %s" % names)


@case
def mismatch_known_answer():
    """620/600 mV at 36, 610/605 mV at 34, 590/610 mV at 28; n - 1 sigmas, slope 1500/312 mV."""
    result = Copy("mismatch").run().passes()
    result.expect("mean (mV)", "606.7", "605.0")
    result.expect("sigma (mV)", "15.28", "5.00")
    result.expect("sigma/mean (%)", "2.52", "0.83")
    result.expect("lowest (mV)", "590.0", "600.0")
    result.expect("highest (mV)", "620.0", "610.0")
    result.expect("SAR code, mean (LSB)", "32.67")
    result.expect("SAR code, sigma (LSB)", "4.16")
    result.expect("SAR code, lowest and highest", "28 and 36")
    result.expect("op1's input offset, sigma (mV)", "0.416")
    result.expect("VREF step a code, fitted (mV)", "4.81")
    result.says("ran 4 mismatch samples at tt. Of them, 3 gave")
    result.says("and sample 4 gave no figure.")
    result.says("The figures of sample 2 come from the bench's rerun")


@case
def offset_follows_the_lsb():
    Copy("lsb").run(lsb="107").passes().expect("op1's input offset, sigma (mV)", "0.445")


@case
def step_keeps_its_sign():
    """Before and after swapped on every sample: the fitted step turns negative."""
    copy = Copy("sign")
    for index in (1, 2, 3):
        text = copy.text("mc", "tt_sample_%d" % index, "command.log")
        text = text.replace("vref_uncal = ", "SWAP = ").replace("vref = ", "vref_uncal = ").replace("SWAP = ", "vref = ")
        copy.write(text, "mc", "tt_sample_%d" % index, "command.log")
    copy.run().passes().expect("VREF step a code, fitted (mV)", "-4.81")


@case
def row_at_two_corners_in_both_orders():
    for name, lines in (("two_corners_ff_first", ("line_reg,ff_hot,0.09970901884,%,schematic",
                                                    "line_reg,tt,0.05117394846,%,schematic")),
                        ("two_corners_tt_first", ("line_reg,tt,0.05117394846,%,schematic",
                                                    "line_reg,ff_hot,0.09970901884,%,schematic"))):
        copy = Copy(name)
        text = "\n".join(line for line in copy.text("values.csv").splitlines() if not line.startswith("line_reg,"))
        copy.write(text + "\n" + "\n".join(lines) + "\n", "values.csv")
        copy.run().passes().row("line_reg", "0.05117", DASH, "0.09971", "%", "schematic")


@case
def three_corners_in_reverse_order():
    copy = Copy("reverse")
    lines = copy.text("values.csv").splitlines()
    psrr  = [line for line in lines if line.startswith("psrr,")]
    rest  = [line for line in lines if not line.startswith("psrr,")]
    copy.write("\n".join(rest + psrr[::-1]) + "\n", "values.csv")
    copy.run().passes().row("psrr", "58.11", "74.01", "59.25", "dB", "schematic")


@case
def netlists_that_differ_are_named_by_corner():
    copy = Copy("netlists")
    copy.replace("psrr,ss_cold,74.00994303,dB,schematic", "psrr,ss_cold,74.00994303,dB,layout", "values.csv")
    copy.run().passes().row("psrr", "58.11", "74.01", "59.25", "dB",
                            "tt schematic, ss_cold layout, ff_hot schematic")


@case
def awaited_row_takes_its_figures_once_they_exist():
    copy = Copy("awaited")
    text = copy.text("values.csv") + "".join("model_match,%s,%s,mV,schematic\n" % pair
                                              for pair in (("tt", "0.8"), ("ss_cold", "1.9"), ("ff_hot", "1.25")))
    copy.write(text, "values.csv")
    copy.run().passes().row("model_match", "0.8", "1.9", "1.25", "mV", "schematic")


@case
def rerun_is_the_same_file():
    copy = Copy("again")
    first = copy.run().passes().after
    second = copy.run().passes().after
    if first != second:
        raise AssertionError("a second run changed the datasheet")
    for text in ("Text before the results.", "Text between the blocks.", "Text after the blocks."):
        if first.count(text) != 1:
            raise AssertionError("'%s' appears %d times" % (text, first.count(text)))


# ------------------------------------------------------------------------------
# Rows that every mismatch sample must hold: signoff gives each sample's figure
# ------------------------------------------------------------------------------
SAMPLED_ROWS = """
[[spec]]
name = "tc_mm"
figure = "tc.tc_ppm"
max = 60
unit = "ppm/C"
samples = 3
corners = ["tt"]
at = {vdd = 1.2}
about = "TC on mismatch samples"

[[spec]]
name = "psrr_mm"
figure = "psrr.psrr_db"
min = 45
unit = "dB"
samples = 3
corners = ["tt"]
about = "PSRR on mismatch samples"

[[spec]]
name = "rv_mm"
figure = "tran.vref_ready_err_pct"
min = -0.5
max = 0.5
unit = "%"
samples = 3
corners = ["tt"]
about = "VREF at READY on mismatch samples"
"""

SAMPLED_VALUES = ["tc_mm,tt vdd=1.2 sample 1,10.5,ppm/C,schematic",
                  "tc_mm,tt vdd=1.2 sample 2,103.6,ppm/C,schematic",
                  "tc_mm,tt vdd=1.2 sample 3,62.2,ppm/C,schematic",
                  "psrr_mm,tt sample 1,58,dB,schematic",
                  "psrr_mm,tt sample 2,47.5,dB,schematic",
                  "psrr_mm,tt sample 3,61,dB,schematic",
                  "rv_mm,tt sample 1,-0.03,%,schematic",
                  "rv_mm,tt sample 2,0.12,%,schematic",
                  "rv_mm,tt sample 3,-0.2,%,schematic"]


def sampled_copy(name, lines=SAMPLED_VALUES):
    copy = Copy(name)
    copy.write(copy.text("config.toml") + SAMPLED_ROWS, "config.toml")
    copy.write(copy.text("values.csv") + "\n".join(lines) + "\n", "values.csv")
    return copy


@case
def sampled_rows_give_their_worst_sample_in_both_orders():
    """Highest under a max, lowest under a min, furthest from the middle of a range."""
    for name, lines in (("sampled_forward", SAMPLED_VALUES), ("sampled_reverse", SAMPLED_VALUES[::-1])):
        copy = sampled_copy(name, lines)
        result = copy.run(config=copy.path("config.toml")).passes()
        result.row("tc_mm", "103.6 (worst of 3)", DASH, DASH, "ppm/C", "schematic")
        result.row("psrr_mm", "47.5 (worst of 3)", DASH, DASH, "dB", "schematic")
        result.row("rv_mm", "-0.2 (worst of 3)", DASH, DASH, "%", "schematic")
        result.says("gives its worst sample, with the number of samples that gave a figure")


@case
def unbounded_sampled_row_gives_its_range_in_both_orders():
    rows = SAMPLED_ROWS + """
[[spec]]
name = "code_mm"
figure = "tran.code"
unit = "LSB"
samples = 3
corners = ["tt"]
about = "SAR code on mismatch samples, reported"
"""
    lines = ["code_mm,tt sample 1,31,LSB,schematic", "code_mm,tt sample 2,20,LSB,schematic",
             "code_mm,tt sample 3,46,LSB,schematic"]
    for name, order in (("range_forward", lines), ("range_reverse", lines[::-1])):
        copy = sampled_copy(name, SAMPLED_VALUES + order)
        copy.write(copy.text("config.toml") + rows[len(SAMPLED_ROWS):], "config.toml")
        copy.run(config=copy.path("config.toml")).passes().row(
            "code_mm", "20 to 46 (3 samples)", DASH, DASH, "LSB", "schematic")


@case
def sampled_row_counts_the_samples_that_ran():
    lines = [line for line in SAMPLED_VALUES if not line.startswith("tc_mm,tt vdd=1.2 sample 2,")]
    copy = sampled_copy("sampled_short", lines)
    copy.run(config=copy.path("config.toml")).passes().row(
        "tc_mm", "62.2 (worst of 2 of 3)", DASH, DASH, "ppm/C", "schematic")


@case
def garbled_sample_lines_fail():
    for index, (old, new, reason) in enumerate((
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.2 sample 4,", "'4' is not a sample of 1 to 3"),
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.2 sample 0,", "'0' is not a sample of 1 to 3"),
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.2 sample x,", "'x' is not a sample of 1 to 3"),
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.2,", "expected 'sample N' at its end"),
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.2 sample 1,", "sample 1 again"),
            ("tc_mm,tt vdd=1.2 sample 2,", "tc_mm,tt vdd=1.08 sample 2,", "expected its point vdd=1.2"))):
        copy = sampled_copy("sample_line_%d" % index, [line.replace(old, new) for line in SAMPLED_VALUES])
        copy.run(config=copy.path("config.toml")).fails(reason)


# ------------------------------------------------------------------------------
# values.csv missing, short or garbled: exit 1, the datasheet as it was
# ------------------------------------------------------------------------------
@case
def missing_values_file_fails():
    copy = Copy("no_values")
    os.remove(copy.path("values.csv"))
    copy.run().fails("cannot read")


@case
def missing_row_fails():
    copy = Copy("no_row")
    copy.replace("idd,tt,21.66074821,uA,schematic\n", "", "values.csv")
    copy.run().fails("no figure of row idd")


@case
def awaited_row_must_be_named():
    Copy("not_awaited").run(awaiting=()).fails("no figure of row model_match")
    Copy("awaiting_unknown").run(awaiting=("model_match", "nokit_row")).fails("nokit_row")


@case
def missing_corner_fails():
    copy = Copy("no_corner")
    copy.replace("psrr,ff_hot,59.25271757,dB,schematic\n", "", "values.csv")
    copy.run().fails("but not at ff_hot")
    copy = Copy("awaited_part")
    copy.write(copy.text("values.csv") + "model_match,tt,0.8,mV,schematic\n", "values.csv")
    copy.run().fails("but not at ss_cold, ff_hot")


@case
def garbled_values_fail():
    for index, (bad, reason) in enumerate((("abc", "not a number"), ("nan", "not a finite"),
                                            ("", "not a number"), ("58.1.1", "not a number"),
                                            ("inf", "not a finite"))):
        copy = Copy("garbled_%d" % index)
        copy.replace("psrr,tt,58.11289385,", "psrr,tt,%s," % bad, "values.csv")
        copy.run().fails(reason)


@case
def garbled_lines_fail():
    for index, (old, new, reason) in enumerate((
            ("row,where,value,unit,netlist", "row,where,value,unit", "first line"),
            ("idd,tt,21.66074821,uA,schematic", "idd,tt,21.66074821,uA", "4 fields"),
            ("idd,tt,21.66074821,uA,schematic", "idd,tt,21.66074821,uA,spice", "netlist 'spice'"),
            ("idd,tt,21.66074821,uA,schematic", "idd,tt,21.66074821,mA,schematic", "expected 'uA'"),
            ("idd,tt,21.66074821,uA,schematic", "idd,ss_cold,21.66074821,uA,schematic", "outside its corners"),
            ("idd,tt,21.66074821,uA,schematic", "idd,nokit,21.66074821,uA,schematic", "names no corner"),
            ("idd,tt,21.66074821,uA,schematic", "iddq,tt,21.66074821,uA,schematic", "in no row"),
            ("tc,tt vdd=1.2,", "tc,tt vdd=1.08,", "expected its point vdd=1.2"),
            ("tc,tt vdd=1.2,", "tc,tt,", "expected its point vdd=1.2"),
            ("psrr,tt,", "psrr,ss_cold,", "ss_cold again"))):
        copy = Copy("line_%d" % index)
        copy.replace(old, new, "values.csv")
        copy.run().fails(reason)


SPREAD_VALUES = ['vref_sigma,"tt, sigma/mean of 50 samples",0.01379171545,,schematic',
                 'vref_sigma_uncal,"tt, sigma/mean of 50 samples",0.02975713389,,schematic']


@case
def spread_rows_keep_their_quoted_place():
    # signoff quotes a place with a comma in it; the two rows' unequal figures in both orders
    for order, lines in (("spread_fwd", SPREAD_VALUES), ("spread_rev", SPREAD_VALUES[::-1])):
        copy = Copy(order)
        copy.write(copy.text("values.csv") + "\n".join(lines) + "\n", "values.csv")
        result = copy.run().passes()
        result.row("vref_sigma", "0.01379", DASH, DASH, "", "schematic")
        result.row("vref_sigma_uncal", "0.02976", DASH, DASH, "", "schematic")


@case
def garbled_spread_lines_fail():
    for index, (line, reason) in enumerate((
            ('vref_sigma,"tt, sigma/mean of 50 samples,0.0138,,schematic', "not CSV"),
            ('vref_sigma,tt, sigma/mean of 50 samples,0.0138,,schematic', "6 fields"),
            ('vref_sigma,"nokit, sigma/mean of 50 samples",0.0138,,schematic', "names no corner"),
            ('vref_sigma,"tt, sigma/mean of 50 samples",0.0138%,,schematic', "not a"))):
        copy = Copy("spread_%d" % index)
        copy.write(copy.text("values.csv") + line + "\n", "values.csv")
        copy.run().fails(reason)


@case
def bad_arguments_fail():
    Copy("run_marker").run(run="a run --> with a marker end").fails("--run")
    Copy("run_empty").run(run=" ").fails("--run")
    Copy("lsb_zero").run(lsb="0").fails("--trim-lsb-uv")
    Copy("lsb_nan").run(lsb="nan").fails("--trim-lsb-uv")


@case
def markers_must_be_there_once():
    copy = Copy("no_end")
    copy.replace("<!-- end results -->\n", "", "datasheet.md")
    copy.run().fails("'<!-- end results -->'")
    copy = Copy("two_starts")
    copy.replace("Text between the blocks.", "<!-- mismatch: again -->", "datasheet.md")
    copy.run().fails("'<!-- mismatch: ... -->'")
    copy = Copy("no_datasheet")
    os.remove(copy.datasheet)
    done = subprocess.run([sys.executable, SCRIPT, copy.folder, "--run", RUN, "--trim-lsb-uv", LSB_UV,
                           "--config", CONFIG, "--datasheet", copy.datasheet, "--awaiting", "model_match"],
                          capture_output=True, text=True, timeout=60)
    if done.returncode == 0 or "cannot read" not in done.stderr or os.path.exists(copy.datasheet):
        raise AssertionError("exit %d, stderr '%s'" % (done.returncode, done.stderr.strip()))


# ------------------------------------------------------------------------------
# mc samples missing, short or garbled
# ------------------------------------------------------------------------------
@case
def missing_sample_folder_fails():
    copy = Copy("no_sample")
    shutil.rmtree(copy.path("mc", "tt_sample_3"))
    copy.run().fails("expected 1 to 4")
    copy = Copy("no_mc")
    shutil.rmtree(copy.path("mc"))
    copy.run().fails("cannot read")


@case
def missing_sample_log_fails():
    copy = Copy("no_log")
    os.remove(copy.path("mc", "tt_sample_1", "command.log"))
    copy.run().fails("cannot read")


@case
def garbled_sample_fails():
    for index, (old, new, reason) in enumerate((
            ("vref = 0.6\n", "vref = 0.6V\n", "not a number"),
            ("vref_uncal = 0.62\n", "vref_uncal = nan\n", "not a finite"),
            ("code = 36\n", "", "but not code"),
            ("code = 36\n", "code = 36.5\n", "not a code"),
            ("code = 36\n", "code = 64\n", "not a code"),
            ("vref = 0.6\n", "vref = 0.6\nvref = 0.6\n", "printed twice"))):
        copy = Copy("sample_%d" % index)
        copy.replace(old, new, "mc", "tt_sample_1", "command.log")
        copy.run().fails(reason)


@case
def too_few_samples_fail():
    copy = Copy("one_sample")
    for index in (2, 3):
        copy.write("Error: tran: the transient stopped before 220u\n", "mc", "tt_sample_%d" % index, "command.log")
    copy.run().fails("1 of 4 samples gave figures")


@case
def stray_folder_fails():
    copy = Copy("stray")
    os.makedirs(copy.path("mc", "ss_cold_sample_1"))
    copy.run().fails("samples of 2 corners")


def main():
    return run_cases(WORK, fresh=True)


if __name__ == "__main__":
    sys.exit(main())
