#!/usr/bin/env python3
# usage: ratio.py EXTRACTED.spice
# cin over cf of the extracted cds_caps in each gain mode, from its MIM units and wiring capacitors

import re
import sys

AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04

PORTS = ["col", "sum", "fbp", "sb", "sc", "sd"]
GROUNDS = {"untied_substrate", "sub", "gnd", "0"}

# top plate, bottom plate, units
GROUPS = {"Cin": ("sum", "col", 8), "A": ("sum", "fbp", 1), "B": ("sb", "fbp", 1),
          "C": ("sc", "fbp", 2), "D": ("sd", "fbp", 4)}

# mode, gain, inner plates joined to sum, limit on the ratio's error (%)
MODES = [("x1", 1, ["sum", "sb", "sc", "sd"], 0.3), ("x2", 2, ["sum", "sb", "sc"], 0.3),
         ("x4", 4, ["sum", "sb"], 0.1), ("x8", 8, ["sum"], 0.3)]

SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RatioError(Exception):
    pass


def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fapnum]?)", text.lower())
    if not match:
        raise RatioError(f"{where}: cannot read the number '{text}'")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RatioError(f"cannot read {path}: {error.strerror}")
    units, wires, ports = [], {}, None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x") and len(words) == 6 and words[3] == "cap_cmim":
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if set(sizes) != {"w", "l"}:
                raise RatioError(f"{where}: a cap_cmim without w and l")
            width, length = (value(sizes[key], where) * 1e6 for key in ("w", "l"))
            farads = (AREA_FF_PER_UM2 * width * length + EDGE_FF_PER_UM * 2 * (width + length)) * 1e-15
            units.append((words[1], words[2], farads))
        elif head.startswith("r") and len(words) == 4 and set(words[1:3]) <= GROUNDS:
            continue
        elif head.startswith("c") and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            wires[pair] = wires.get(pair, 0.0) + value(words[3], where)
        else:
            raise RatioError(f"{where}: not a line of an extracted capacitor array: {line.strip()}")
    if ports is None or sorted(ports) != sorted(PORTS):
        raise RatioError(f"{path}: no .subckt with the ports {' '.join(PORTS)}")
    for pair in wires:
        for node in pair:
            if node not in PORTS and node not in GROUNDS:
                raise RatioError(f"{path}: unknown node {node}")
    return units, wires


def check_groups(units):
    counts = {}
    for top, bottom, _ in units:
        if top == bottom:
            continue
        name = next((name for name, (t, b, _) in GROUPS.items() if (t, b) == (top, bottom)), None)
        if name is None:
            raise RatioError(f"a unit from {top} to {bottom} belongs to no group")
        counts[name] = counts.get(name, 0) + 1
    for name, (top, bottom, wanted) in GROUPS.items():
        if counts.get(name, 0) != wanted:
            raise RatioError(f"group {name} ({top} to {bottom}) has {counts.get(name, 0)} units, not {wanted}")


def matrix(units, wires, joined):
    """Nodal capacitance matrix with the joined inner plates as one node and the grounds left out."""
    def node(name):
        return "sum" if name in joined else ("ground" if name in GROUNDS else name)

    names = ["sum", "col", "fbp"] + [name for name in ("sb", "sc", "sd") if name not in joined]
    index = {name: place for place, name in enumerate(names)}
    size = len(names)
    table = [[0.0] * size for _ in range(size)]
    pieces = [(top, bottom, farads) for top, bottom, farads in units] + [(a, b, f) for (a, b), f in wires.items()]
    for a, b, farads in pieces:
        a, b = node(a), node(b)
        if a == b:
            continue
        for one, other in ((a, b), (b, a)):
            if one in index:
                table[index[one]][index[one]] += farads
                if other in index:
                    table[index[one]][index[other]] -= farads
    return names, table


def reduced(names, table, keep):
    """Kron reduction onto the kept nodes: floating nodes carry no charge of their own."""
    kept = [names.index(name) for name in keep]
    free = [place for place in range(len(names)) if place not in kept]
    result = [[table[i][j] for j in kept] for i in kept]
    if not free:
        return result
    # solve table[free][free] x = table[free][kept] by elimination
    block = [[table[i][j] for j in free] + [table[i][k] for k in kept] for i in free]
    size = len(free)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(block[row][column]))
        if abs(block[pivot][column]) < 1e-30:
            raise RatioError(f"node {names[free[column]]} is tied to nothing")
        block[column], block[pivot] = block[pivot], block[column]
        for row in range(size):
            if row != column:
                factor = block[row][column] / block[column][column]
                block[row] = [a - factor * b for a, b in zip(block[row], block[column])]
    solution = [[block[row][size + k] / block[row][row] for k in range(len(kept))] for row in range(size)]
    for a, i in enumerate(kept):
        for b in range(len(kept)):
            result[a][b] -= sum(table[i][free[row]] * solution[row][b] for row in range(size))
    return result


def main():
    if len(sys.argv) != 2:
        print("usage: ratio.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        units, wires = read(sys.argv[1])
        check_groups(units)
        outside = 0
        for mode, gain, joined, limit in MODES:
            def between(a_set, b):
                total = sum(f for top, bottom, f in units if top in a_set and bottom == b)
                return total + sum(f for (a, c), f in wires.items()
                                   if (a in a_set and c == b) or (c in a_set and a == b))
            cin, cf = between(joined, "col"), between(joined, "fbp")
            names, table = matrix(units, wires, joined)
            held = reduced(names, table, ["sum", "col", "fbp"])
            cin_held, cf_held = -held[0][1], -held[0][2]
            simple, held_ratio = cin / cf, cin_held / cf_held
            errors = [round(100 * (ratio / gain - 1), 3) + 0.0 for ratio in (simple, held_ratio)]
            verdict = "within" if max(abs(error) for error in errors) <= limit else "outside"
            outside += verdict == "outside"
            print(f"{mode}: cin {cin * 1e15:.3f} fF, cf {cf * 1e15:.3f} fF, cin/cf {simple:.5f} ({errors[0]:+.3f}%), "
                  f"unused groups floating {held_ratio:.5f} ({errors[1]:+.3f}%), {verdict} {limit:g}%")
    except RatioError as error:
        print(f"ratio: error: {error}")
        print("ratio: not measured")
        return 2
    print(f"ratio: {outside} modes outside their limits")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
