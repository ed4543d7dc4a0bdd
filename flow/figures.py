# ==============================================================================
# figures.py -- flow bench figures from the routed block's reports
# ==============================================================================
"""The flow bench's figures, read from the reports of flow/run.sh.

usage: /usr/bin/python3 flow/figures.py --route-log 5_2_route.log
           --route-drc 5_route_drc.rpt --klayout-drc drc.lyrdb
           --sta slow.rpt --sta fast.rpt

Prints, once every report has been read:

    route_violations = N     detailed router's DRC markers after the last
                             iteration + nets that break the antenna rule
                             (the last check_antennas) + items of the kit's
                             minimal KLayout deck
    setup_slack_ns = X       worst max-type slack (setup, recovery, max delay)
                             over the --sta reports, i.e. over the corners
    hold_slack_ns = X        worst min-type slack (hold, removal) likewise

Any report missing, cut short, garbled or inconsistent (its worst slack is not
the worst of its paths; the router's report and log disagree) makes it print no
figure at all, name the problem on stderr and exit 1.
"""
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET

# slack agreement between 'worst slack' and the path reports (they have 4 digits)
SLACK_TOLERANCE = 2e-4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report that cannot give its figure."""


def read(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError("%s: cannot read (%s)" % (path, error.strerror or error))
    except UnicodeDecodeError:
        raise ReportError("%s: not text" % path)


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError("%s: %s is '%s', not a number" % (path, what, text))
    if not math.isfinite(value):
        raise ReportError("%s: %s is %s (no path was timed)" % (path, what, text))
    return value


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route_log_counts(path):
    """(DRC violations, antenna net violations) from the route step's log.

    The last 'Number of violations' (DRT-0199) is the detailed router's final
    count; the last 'Found N net violations' (ANT-0002) is the final
    check_antennas, which follows the router and any antenna repair.
    """
    text = read(path)
    drc = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, re.M)
    if not drc:
        raise ReportError("%s: no final violation count (DRT-0199): the router did not finish" % path)
    if not antenna:
        raise ReportError("%s: no antenna check (ANT-0002)" % path)
    return int(drc[-1]), int(antenna[-1])


def route_drc_markers(path):
    """Markers in the detailed router's -output_drc report: one 'violation type:' each.

    An empty report is a clean route; text without any marker is garbled.
    """
    text = read(path)
    markers = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and not markers:
        raise ReportError("%s: text but no 'violation type:' marker" % path)
    return markers


def klayout_items(path):
    """Items (faults) in a KLayout report database (.lyrdb)."""
    text = read(path)
    try:
        root = ET.fromstring(text)
    except ET.ParseError as error:
        raise ReportError("%s: not a report database (%s)" % (path, error))
    if root.tag != "report-database":
        raise ReportError("%s: root element <%s>, not <report-database>" % (path, root.tag))
    items = root.find("items")
    if items is None:
        raise ReportError("%s: no <items> section (the deck did not finish)" % path)
    return sum(1 for item in items if item.tag == "item")


def route_violations(route_log, route_drc, klayout_drc):
    drc, antenna = route_log_counts(route_log)
    markers = route_drc_markers(route_drc)
    if markers != drc:
        raise ReportError("%s has %d markers but %s ends with %d violations"
                          % (route_drc, markers, route_log, drc))
    return drc + antenna + klayout_items(klayout_drc)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def sta_slacks(path):
    """(corner, worst max slack, worst min slack) from one corner's report of flow/sta.tcl.

    The report opens with '== corner NAME: ...' and closes with '== end'; its
    'worst slack max/min' lines must equal the worst of its reported paths of
    that type, and check_setup may find no unconstrained endpoint.
    """
    text = read(path)
    head = re.match(r"== corner (\S+?):", text)
    if not head:
        raise ReportError("%s: no '== corner NAME:' heading" % path)
    if not re.search(r"^== end\s*\Z", text, re.M):
        raise ReportError("%s: cut short (no '== end')" % path)
    loose = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", text, re.M)
    if loose:
        raise ReportError("%s: %s unconstrained endpoint(s): a slack would hide them" % (path, loose.group(1)))
    worst = {}
    for side in ("max", "min"):
        found = re.findall(r"^worst slack %s (\S+)\s*$" % side, text, re.M)
        if len(found) != 1:
            raise ReportError("%s: %d 'worst slack %s' lines, not one" % (path, len(found), side))
        worst[side] = number(found[0], path, "worst slack %s" % side)
    paths = {"max": [], "min": []}
    kind = None
    for line in text.splitlines():
        typed = re.match(r"^Path Type: (max|min)\s*$", line)
        if typed:
            kind = typed.group(1)
            continue
        slack = re.match(r"^\s*(%s)\s+slack \((MET|VIOLATED)\)\s*$" % NUMBER, line)
        if slack:
            if kind is None:
                raise ReportError("%s: a slack line before any 'Path Type:'" % path)
            value = number(slack.group(1), path, "a path's slack")
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError("%s: slack %s marked %s" % (path, slack.group(1), slack.group(2)))
            paths[kind].append(value)
            kind = None
    for side in ("max", "min"):
        if not paths[side]:
            raise ReportError("%s: no %s path reported" % (path, side))
        if abs(min(paths[side]) - worst[side]) > SLACK_TOLERANCE:
            raise ReportError("%s: worst slack %s %g, but its worst %s path has %g"
                              % (path, side, worst[side], side, min(paths[side])))
    return head.group(1), worst["max"], worst["min"]


def worst_slacks(reports):
    """(setup, hold): the worst over the corners' reports, which must name distinct corners."""
    if not reports:
        raise ReportError("no timing report given")
    corners = {}
    for path in reports:
        corner, setup, hold = sta_slacks(path)
        if corner in corners:
            raise ReportError("%s: corner %s again (also in %s)" % (path, corner, corners[corner][0]))
        corners[corner] = (path, setup, hold)
    return (min(entry[1] for entry in corners.values()),
            min(entry[2] for entry in corners.values()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("--klayout-drc", required=True)
    parser.add_argument("--sta", action="append", default=[], required=True)
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route_log, args.route_drc, args.klayout_drc)
        setup, hold = worst_slacks(args.sta)
    except ReportError as error:
        print("flow/figures.py: %s" % error, file=sys.stderr)
        return 1
    print("route_violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    return 0


if __name__ == "__main__":
    sys.exit(main())
