# ==============================================================================
# harness.py -- case list, script runs and runner of the tests
# ==============================================================================
"""Shared by the measurement tests: a case list, one script's run read as
`name = number` figures, and the runner that prints one line a case and
`N passed, N failed`."""
import os
import shutil
import subprocess
import sys

CASE_LIST = []


def case(function):
    CASE_LIST.append(function)
    return function


class Outcome:
    """One script run: exit status, figures, stderr."""

    def __init__(self, command, timeout=120):
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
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


def run_cases(work, fresh=False):
    """Every case once, in the folder work (emptied first when fresh); a crash
    counts as a failure. The exit status."""
    if fresh:
        shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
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
    sys.exit("harness.py is imported by the tests, not run")
