# ==============================================================================
# test_rules.py -- known answers for layout/rules.py
# ==============================================================================
# usage: $PYTHON_EXE tests/test_rules.py   (from the project's root; exit status
# is the verdict). Draws tests/cases/rules_case.py's layouts into build/tests/rules.
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rules_case  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "tests", "rules")
RULES = os.path.join(ROOT, "layout", "rules.py")
WIDE = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
        "M5.e", "M5.f", "TM2.bR"]

failures = []


def run(*paths):
    p = subprocess.run([sys.executable, RULES, *paths], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def counts(out):
    """{rule: count} from rules.py's report of one file"""
    found = {}
    m = re.search(r"^\s*LU\.b\s+(\d+)", out, re.M)
    if m:
        found["LU.b"] = int(m.group(1))
    m = re.search(r"^\s*wide-metal\s+(\d+)(?:\s+\((.*)\))?", out, re.M)
    if m:
        found["wide-metal"] = int(m.group(1))
        for rule in WIDE:
            found[rule] = 0
        for part in (m.group(2) or "").split(","):
            if part.strip():
                rule, n = part.split()
                found[rule] = int(n)
    return found


def expect(name, got, want):
    if got != want:
        failures.append(f"{name}: got {got}, want {want}")
        print(f"FAIL  {name}: got {got}, want {want}")
    else:
        print(f"PASS  {name}")


violating, clean = rules_case.write(FOLDER)

rc, out = run(violating)
want = {rule: 0 for rule in WIDE}
want.update({"LU.b": 1, "wide-metal": 4, "M1.e": 1, "M2.f": 1, "M3.e": 1, "TM2.bR": 1})
expect("violating case: counts", counts(out), want)
expect("violating case: exit status", rc, 1)

rc, out = run(clean)
want = {rule: 0 for rule in WIDE}
want.update({"LU.b": 0, "wide-metal": 0})
expect("clean case: counts", counts(out), want)
expect("clean case: exit status", rc, 0)

rc, out = run(clean, violating)
expect("two files, one violating: exit status", rc, 1)

rc, out = run(os.path.join(FOLDER, "missing.gds"))
expect("missing file: exit status", rc, 2)

garbled = os.path.join(FOLDER, "garbled.gds")
with open(clean, "rb") as f:
    data = f.read()
with open(garbled, "wb") as f:
    f.write(data[: len(data) // 2] + b"\x00\x07garbage" * 8)
rc, out = run(garbled)
expect("garbled file: exit status", rc, 2)
expect("garbled file: no counts", counts(out), {})

rc, out = run()
expect("no file named: exit status", rc, 2)

print(f"{'FAILED' if failures else 'passed'}: test_rules, {len(failures)} failures")
sys.exit(1 if failures else 0)
