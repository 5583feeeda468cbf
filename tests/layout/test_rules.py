#!/usr/bin/env python3
# usage: test_rules.py FOLDER, after tests/cases/layout_rules_cases.py FOLDER

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RULES = os.path.join(ROOT, "layout", "rules.py")

# the distance is bisected to 1 nm against a 256-sided circle, 1.5 nm short at 20 um
TIE_TOLERANCE = 0.005
SPACE_TOLERANCE = 0.0005


def run(case):
    command = [sys.executable, RULES]
    if "layers" in case:
        command += ["--layers", case["layers"]]
    command += case["files"]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def number(pattern, output):
    match = re.search(pattern, output)
    return match.groups() if match else None


def judge(case, code, output):
    if case.get("error"):
        problems = [] if code == 2 else [f"exit {code} where an error (2) was expected"]
        if "rules: not measured" not in output:
            problems.append("no 'rules: not measured' line")
        return problems

    problems = []
    wanted = 1 if case["violations"] else 0
    if code != wanted:
        problems.append(f"exit {code}, expected {wanted}")
    count = number(r"rules: (\d+) violations", output)
    if count is None or int(count[0]) != case["violations"]:
        problems.append(f"violations {count and count[0]}, expected {case['violations']}")

    if "tie_um" in case:
        expected = case["tie_um"]
        if expected is None:
            if "LU.b no N+ active outside NWell" not in output:
                problems.append("no 'no N+ active' line")
        elif expected == "none":
            if "LU.b no substrate tie" not in output:
                problems.append("no 'no substrate tie' line")
        else:
            found = number(r"LU\.b worst ([0-9.]+) um", output)
            if found is None or abs(float(found[0]) - expected) > TIE_TOLERANCE:
                problems.append(f"LU.b distance {found and found[0]}, expected {expected:.3f}")

    if "space_um" in case:
        expected = case["space_um"]
        if expected is None:
            if "wide-metal space none" not in output:
                problems.append("a wide-metal space was reported where none applies")
        else:
            found = number(r"wide-metal space ([0-9.]+) um on (\S+) \(([^,]+),", output)
            if found is None or abs(float(found[0]) - expected) > SPACE_TOLERANCE or found[2] != case["rule"]:
                problems.append(f"wide-metal space {found}, expected {expected:.3f} under {case['rule']}")
    return problems


def main():
    folder = sys.argv[1]
    with open(os.path.join(folder, "cases.json"), encoding="utf-8") as handle:
        cases = json.load(handle)

    passed = failed = 0
    for case in cases:
        code, output = run(case)
        problems = judge(case, code, output)
        if problems:
            failed += 1
            print(f"FAIL {case['name']}: {'; '.join(problems)}")
            print("  " + output.strip().replace("\n", "\n  "))
        else:
            passed += 1
            print(f"pass {case['name']}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
