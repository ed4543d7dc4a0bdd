# ==============================================================================
# test_flow_parse.py -- known answers and bad reports for flow/figures.py
# ==============================================================================
"""Known answers and bad reports for flow/figures.py (the flow bench's figures).

usage: /usr/bin/python3 tests/test_flow_parse.py
The known answers are excerpts of real reports in tests/cases/flow/ (one run of
flow/run.sh; the *_violated.rpt and route_dirty.log derived from them, their sums
kept). Broken variants of them are written to build/flow-parse-tests/. Each case
runs figures.py as the bench does; prints one line a case and
`N passed, N failed`; exits non-zero on any failure.
"""
import os
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = os.path.join(ROOT, "flow", "figures.py")
CASES   = os.path.join(ROOT, "tests", "cases", "flow")
WORK    = os.path.join(ROOT, "build", "flow-parse-tests")

# the excerpts' own numbers
SLOW_SETUP, SLOW_HOLD = 19.6349, 0.3812
FAST_SETUP, FAST_HOLD = 19.8526, 0.1294

sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import Outcome, case, run_cases  # noqa: E402


def cases(name):
    return os.path.join(CASES, name)


def work(name, text):
    """A broken variant, written to WORK."""
    path = os.path.join(WORK, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def text_of(name):
    with open(cases(name)) as handle:
        return handle.read()


class Run(Outcome):
    """One figures.py run."""

    def __init__(self, route_log="route_clean.log", route_drc="route_drc_empty.rpt",
                 klayout="drc_clean.lyrdb", sta=("sta_slow.rpt", "sta_fast.rpt")):
        def where(name):
            return name if os.path.isabs(name) else cases(name)
        arguments = ["--route-log", where(route_log), "--route-drc", where(route_drc),
                     "--klayout-drc", where(klayout)]
        for report in sta:
            arguments += ["--sta", where(report)]
        super().__init__([sys.executable, FIGURES] + arguments, timeout=60)

    def passes(self):
        if self.status != 0:
            raise AssertionError("exit %d: %s" % (self.status, self.stderr))
        if sorted(self.figures) != ["hold_slack_ns", "route_violations", "setup_slack_ns"]:
            raise AssertionError("figures %s" % sorted(self.figures))
        return self

    def fails(self, reason):
        if self.status == 0:
            raise AssertionError("exit 0 (figures %s), expected a failure" % self.figures)
        if self.stdout:
            raise AssertionError("printed '%s' while failing" % self.stdout.strip())
        if reason not in self.stderr:
            raise AssertionError("stderr '%s' does not say '%s'" % (self.stderr, reason))
        return self

    def expect(self, name, value, tolerance=5e-5):
        got = self.figures[name]
        if abs(got - value) > tolerance:
            raise AssertionError("%s = %r, expected %r" % (name, got, value))
        return self


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@case
def clean_route_and_real_slacks():
    """Real reports: setup worst at slow, hold worst at fast."""
    run = Run().passes()
    run.expect("route_violations", 0, 0).expect("setup_slack_ns", SLOW_SETUP)
    run.expect("hold_slack_ns", FAST_HOLD)


@case
def corners_in_either_order():
    run = Run(sta=("sta_fast.rpt", "sta_slow.rpt")).passes()
    run.expect("setup_slack_ns", SLOW_SETUP).expect("hold_slack_ns", FAST_HOLD)


@case
def worst_is_picked_whichever_corner_holds_it():
    """The same reports with their corner names swapped: setup worst in 'fast', hold in 'slow'."""
    slow, fast = text_of("sta_slow.rpt"), text_of("sta_fast.rpt")
    as_fast = work("slow_as_fast.rpt", slow.replace("== corner slow:", "== corner fast:", 1))
    as_slow = work("fast_as_slow.rpt", fast.replace("== corner fast:", "== corner slow:", 1))
    for order in ((as_slow, as_fast), (as_fast, as_slow)):
        run = Run(sta=order).passes()
        run.expect("setup_slack_ns", SLOW_SETUP).expect("hold_slack_ns", FAST_HOLD)


@case
def one_corner_alone():
    Run(sta=("sta_fast.rpt",)).passes().expect("setup_slack_ns", FAST_SETUP).expect("hold_slack_ns", FAST_HOLD)
    Run(sta=("sta_slow.rpt",)).passes().expect("setup_slack_ns", SLOW_SETUP).expect("hold_slack_ns", SLOW_HOLD)


@case
def negative_setup_keeps_its_sign():
    run = Run(sta=("sta_slow_setup_violated.rpt", "sta_fast.rpt")).passes()
    run.expect("setup_slack_ns", -0.2651).expect("hold_slack_ns", FAST_HOLD)


@case
def negative_hold_keeps_its_sign():
    run = Run(sta=("sta_slow.rpt", "sta_fast_hold_violated.rpt")).passes()
    run.expect("setup_slack_ns", SLOW_SETUP).expect("hold_slack_ns", -0.1206)


@case
def route_faults_add_up():
    """3 router markers (log agrees) + 2 antenna nets (the last check) + 2 KLayout items."""
    run = Run(route_log="route_dirty.log", route_drc="route_drc_3.rpt", klayout="drc_2.lyrdb").passes()
    run.expect("route_violations", 7, 0)


@case
def klayout_items_alone():
    Run(klayout="drc_2.lyrdb").passes().expect("route_violations", 2, 0)


@case
def figure_lines_exactly():
    run = Run().passes()
    expected = ("route_violations = 0\nsetup_slack_ns = %.4f\nhold_slack_ns = %.4f\n"
                % (SLOW_SETUP, FAST_HOLD))
    if run.stdout != expected:
        raise AssertionError("stdout %r" % run.stdout)


# ------------------------------------------------------------------------------
# Missing, cut short, garbled, inconsistent: no figure, exit 1
# ------------------------------------------------------------------------------
@case
def missing_reports_fail():
    Run(sta=("sta_slow.rpt", os.path.join(WORK, "none.rpt"))).fails("cannot read")
    Run(route_log=os.path.join(WORK, "none.log")).fails("cannot read")
    Run(route_drc=os.path.join(WORK, "none.rpt")).fails("cannot read")
    Run(klayout=os.path.join(WORK, "none.lyrdb")).fails("cannot read")


@case
def no_timing_report_fails():
    done = subprocess.run([sys.executable, FIGURES, "--route-log", cases("route_clean.log"),
                           "--route-drc", cases("route_drc_empty.rpt"),
                           "--klayout-drc", cases("drc_clean.lyrdb")],
                          capture_output=True, text=True, timeout=60)
    if done.returncode == 0 or done.stdout:
        raise AssertionError("exit %d, stdout %r" % (done.returncode, done.stdout))


@case
def cut_short_timing_fails():
    text = text_of("sta_fast.rpt")
    Run(sta=("sta_slow.rpt", work("cut.rpt", text[:text.index("worst slack min")]))).fails("cut short")
    Run(sta=("sta_slow.rpt", work("empty.rpt", ""))).fails("heading")


@case
def worst_slack_line_missing_or_twice_fails():
    text = text_of("sta_slow.rpt")
    gone = text.replace("worst slack max 19.6349\n", "")
    Run(sta=(work("gone.rpt", gone), "sta_fast.rpt")).fails("'worst slack max' lines")
    twice = text.replace("worst slack min 0.3812\n", "worst slack min 0.3812\nworst slack min 0.3812\n")
    Run(sta=(work("twice.rpt", twice), "sta_fast.rpt")).fails("'worst slack min' lines")


@case
def unreadable_slack_fails():
    text = text_of("sta_slow.rpt")
    for bad, reason in (("INF", "no path was timed"), ("19.63.49", "not a number"), ("nan", "no path")):
        Run(sta=(work("bad.rpt", text.replace("worst slack max 19.6349", "worst slack max " + bad)),
                 "sta_fast.rpt")).fails(reason)


@case
def worst_slack_must_match_its_paths():
    """A swapped sign or a doubled number in the summary line is caught by the paths."""
    text = text_of("sta_slow.rpt")
    for wrong in ("-19.6349", "39.2698", "0.3812"):
        Run(sta=(work("wrong.rpt", text.replace("worst slack max 19.6349", "worst slack max " + wrong)),
                 "sta_fast.rpt")).fails("worst max path")
    Run(sta=(work("wrong.rpt", text.replace("worst slack min 0.3812", "worst slack min -0.3812")),
             "sta_fast.rpt")).fails("worst min path")


@case
def slack_marked_wrongly_fails():
    text = text_of("sta_slow.rpt")
    Run(sta=(work("mark.rpt", text.replace("19.6349   slack (MET)", "19.6349   slack (VIOLATED)")),
             "sta_fast.rpt")).fails("marked VIOLATED")


@case
def no_hold_paths_fails():
    text = text_of("sta_fast.rpt")
    Run(sta=("sta_slow.rpt", work("nomin.rpt", text.replace("Path Type: min", "Path Type: ???")))).fails(
        "slack line before")
    start = text.index("Startpoint", text.index("Path Type: min") - 200)
    stripped = text[:start] + text[text.index("tns max"):]
    Run(sta=("sta_slow.rpt", work("nomin2.rpt", stripped))).fails("no min path")


@case
def unconstrained_endpoint_fails():
    text = text_of("sta_fast.rpt").replace(
        "tns max", "Warning: There is 1 unconstrained endpoint.\n  up_sync[0]$_DFF_PN0_/D\ntns max", 1)
    Run(sta=("sta_slow.rpt", work("loose.rpt", text))).fails("unconstrained")


@case
def same_corner_twice_fails():
    Run(sta=("sta_slow.rpt", "sta_slow.rpt")).fails("corner slow again")


@case
def route_log_without_final_count_fails():
    text = text_of("route_clean.log")
    cut = text[:text.index("[INFO DRT-0195] Start 2nd")] + "    Completing 10% with 22 violations.\n"
    Run(route_log=work("unfinished.log", cut)).fails("DRT-0199")
    Run(route_log=work("noant.log", text.replace("[INFO ANT-0002]", "[INFO ANT-XXXX]"))).fails("ANT-0002")


@case
def router_report_and_log_must_agree():
    Run(route_drc="route_drc_3.rpt").fails("3 markers")
    Run(route_log="route_dirty.log").fails("0 markers")


@case
def garbled_router_report_fails():
    Run(route_drc=work("garbled.rpt", "Segmentation fault\n")).fails("no 'violation type:'")


@case
def garbled_klayout_report_fails():
    text = text_of("drc_2.lyrdb")
    Run(klayout=work("cut.lyrdb", text[:len(text) // 2])).fails("not a report database")
    Run(klayout=work("other.lyrdb", "<?xml version='1.0'?>\n<html></html>\n")).fails("<report-database>")
    Run(klayout=work("noitems.lyrdb", text.replace(text[text.index(" <items>"):text.index("</report")], ""))).fails(
        "no <items>")


def main():
    return run_cases(WORK, fresh=True)


if __name__ == "__main__":
    sys.exit(main())
