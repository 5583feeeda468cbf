#!/usr/bin/env python3
# usage: test_ratio.py FOLDER

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RATIO = os.path.join(ROOT, "layout", "ratio.py")

# a 5.72 um unit: 1.5 fF/um2 and 40 aF/um of edge
UNIT = 5.72 * 5.72 * 1.5 + 0.04 * 4 * 5.72
GROUPS = [("sum", "col", 8), ("sum", "fbp", 1), ("sb", "fbp", 1), ("sc", "fbp", 2), ("sd", "fbp", 4), ("col", "col", 20)]


def netlist(wires, groups=GROUPS, extra=""):
    lines = ["* cds_caps, written by test_ratio.py", ".subckt cds_caps col sum fbp sb sc sd"]
    count = 0
    for top, bottom, units in groups:
        for _ in range(units):
            lines.append(f"X{count} {top} {bottom} cap_cmim l=5.72u w=5.72u")
            count += 1
    for number, (a, b, femtofarads) in enumerate(wires):
        lines.append(f"Cw{number} {a} {b} {femtofarads}f")
    lines += ["Cw99 sum untied_substrate 10f", "Rfloat0 untied_substrate 0 1e15", extra, ".ends cds_caps"]
    return "\n".join(lines) + "\n"


def held(gain_units, extra_cf, extra_cin=0.0):
    return (8 * UNIT + extra_cin) / (gain_units * UNIT + extra_cf)


# sd floats in x2, x4 and x8, so 1 fF from sum to sd adds 1 fF in series with D's four units to cf
SERIES = 1.0 * 4 * UNIT / (1.0 + 4 * UNIT)

CASES = [
    {"name": "ideal", "text": netlist([]), "code": 0,
     "ratios": {"x1": (1.0, 1.0), "x2": (2.0, 2.0), "x4": (4.0, 4.0), "x8": (8.0, 8.0)}},
    {"name": "wiring_on_cin", "text": netlist([("sum", "col", 2.0)]), "code": 1,
     "ratios": {"x8": (held(1, 0, 2.0),) * 2, "x4": (held(2, 0, 2.0),) * 2, "x1": (held(8, 0, 2.0),) * 2}},
    {"name": "wiring_on_cf", "text": netlist([("sb", "fbp", 0.5)]), "code": 1,
     "ratios": {"x8": (8.0, 8.0), "x4": (held(2, 0.5),) * 2, "x2": (held(4, 0.5),) * 2}},
    {"name": "floating_group", "text": netlist([("sum", "sd", 1.0)]), "code": 1,
     "ratios": {"x8": (8.0, held(1, SERIES)), "x4": (4.0, held(2, SERIES)), "x1": (1.0, 1.0)}},
    {"name": "garbled_capacitor", "text": netlist([]).replace("Cw99 sum untied_substrate 10f", "Cw99 sum untied_substrate"),
     "code": 2},
    {"name": "garbled_value", "text": netlist([("sum", "col", "two")]), "code": 2},
    {"name": "short_group", "text": netlist([], [(t, b, 7 if (t, b) == ("sum", "col") else n) for t, b, n in GROUPS]),
     "code": 2},
    {"name": "unknown_node", "text": netlist([("sum", "col__3", 1.0)]), "code": 2},
    {"name": "missing_file", "text": None, "code": 2},
]


def run(case, folder):
    path = os.path.join(folder, case["name"] + ".spice")
    if case["text"] is not None:
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(case["text"])
    result = subprocess.run([sys.executable, RATIO, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def judge(case, code, output):
    problems = [] if code == case["code"] else [f"exit {code}, expected {case['code']}"]
    if case["code"] == 2:
        if "ratio: not measured" not in output:
            problems.append("no 'ratio: not measured' line")
        return problems
    for mode, wanted in case["ratios"].items():
        match = re.search(rf"^{mode}: .*cin/cf ([0-9.]+) .*unused groups floating ([0-9.]+) ", output, re.M)
        if not match:
            problems.append(f"no {mode} line")
            continue
        for found, expected in zip(map(float, match.groups()), wanted):
            if abs(found - expected) > 2e-5 * expected:
                problems.append(f"{mode} ratio {found}, expected {expected:.5f}")
    return problems


def main():
    if len(sys.argv) != 2:
        print("usage: test_ratio.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    failed = 0
    for case in CASES:
        code, output = run(case, folder)
        problems = judge(case, code, output)
        print(f"{'FAIL' if problems else 'pass'} ratio {case['name']}" + (f": {'; '.join(problems)}" if problems else ""))
        failed += bool(problems)
    print(f"{len(CASES) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
