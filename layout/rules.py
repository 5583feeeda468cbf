#!/usr/bin/env python3
# usage: rules.py [--layers FILE.lyp] LAYOUT.gds ...
# LU.b and the wide-metal spacing of the SG13G2 Layout Rules, measured on each layout's top cell

import argparse
import math
import os
import re
import sys

import klayout.db as db

TIE_REACH = 20.0
SEARCH = 10.0
CIRCLE_POINTS = 256
RESOLUTION = 0.001

# rule, layers, line wider than, parallel run longer than, space at least (um)
WIDE_RULES = [("M1.e", ["Metal1"], 0.30, 1.0, 0.22), ("M1.f", ["Metal1"], 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", [f"Metal{number}"], 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", [f"Metal{number}"], 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0))

TIE_LAYERS = ["Activ", "pSD", "NWell", "Cont"]


class RuleError(Exception):
    pass


def needed_layers():
    return TIE_LAYERS + [name for rule in WIDE_RULES for name in rule[1]]


def kit_layer_table():
    for folder in (os.environ.get("KLAYOUT_PATH", ""),
                   os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")):
        path = os.path.join(folder, "tech", "sg13g2.lyp")
        if folder and os.path.isfile(path):
            return path
    raise RuleError("no layer table: give --layers, or set PDK_ROOT to the folder that holds ihp-sg13g2")


def read_layers(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read layer table {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise RuleError(f"layer table {path} is not text")
    layers = {}
    for name, source in re.findall(r"<name>\s*([^<]*?)\.drawing\s*</name>\s*<source>\s*(\d+/\d+)", text):
        layer, datatype = source.split("/")
        layers[name] = (int(layer), int(datatype))
    missing = sorted(set(needed_layers()) - set(layers))
    if missing:
        raise RuleError(f"layer table {path} has no drawing layer for {', '.join(missing)}")
    return layers


def read_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def dilated(ties, radius, dbu):
    # the circle is inscribed, so a point counted as covered is within the radius
    steps = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a)))
                         for a in steps])
    return ties.minkowski_sum(circle).merged()


def tie_distance(layout, top, layers):
    dbu = layout.dbu
    activ = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    nwell = region(layout, top, layers, "NWell")
    contacts = region(layout, top, layers, "Cont")

    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(contacts)
    if nplus.is_empty():
        return None, []
    pieces = list(nplus.each())
    if ties.is_empty():
        return math.inf, pieces

    convex = ties.decompose_convex_to_region()

    def covered(radius):
        return (nplus - dilated(convex, radius, dbu)).is_empty()

    # every part of N+ lies within the radius once covered; halve the bracket down to the resolution
    low, high = 0.0, TIE_REACH
    while not covered(high):
        low, high = high, 2 * high
        if high > 1e5:
            raise RuleError("LU.b distance did not converge")
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if covered(middle):
            high = middle
        else:
            low = middle
    reach = dilated(convex, TIE_REACH, dbu)
    far = [piece for piece in pieces if not (db.Region(piece) - reach).is_empty()]
    return high, far


def wide_spaces(layout, top, layers):
    dbu = layout.dbu
    found = {}
    for rule, names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, top, layers, name)
            if metal.is_empty():
                continue
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            run_dbu = round(run / dbu)
            pairs = metal.space_check(round(SEARCH / dbu), False, db.Metrics.Projection, None, run_dbu, None)
            for pair in pairs.each():
                beside = max((db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second))
                if beside <= run_dbu:
                    continue
                key = (name, str(pair.normalized()))
                distance = pair.distance()
                limit = round(space / dbu)
                if key not in found or found[key][2] < limit:
                    found[key] = (rule, name, limit, distance, pair.bbox().center())
    return sorted(found.values(), key=lambda item: (item[3] - item[2], item[0], str(item[4])))


def describe(rule):
    for name, _, width, run, space in WIDE_RULES:
        if name == rule:
            return f"at least {space:.2f} um beside a line wider than {width:g} um over more than {run:g} um"
    return ""


def check(path, layers):
    layout, top = read_top(path)
    dbu = layout.dbu
    cell = top.name
    if all(region(layout, top, layers, name).is_empty() for name in needed_layers()):
        raise RuleError(f"{path}: cell {cell} has no shape on any layer that the rules read")
    violations = 0

    distance, far = tie_distance(layout, top, layers)
    if distance is None:
        print(f"{cell}: LU.b no N+ active outside NWell")
    elif math.isinf(distance):
        print(f"{cell}: LU.b no substrate tie for {len(far)} N+ areas (LU.b, at most {TIE_REACH:g} um)")
    else:
        print(f"{cell}: LU.b worst {distance:.3f} um from N+ to a substrate tie (LU.b, at most {TIE_REACH:g} um)")
    for piece in far:
        box = piece.bbox()
        print(f"{cell}: violation LU.b N+ area at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
              f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
        violations += 1

    spaces = wide_spaces(layout, top, layers)
    if not spaces:
        print(f"{cell}: wide-metal space none within {SEARCH:g} um of a wide line")
    else:
        rule, name, limit, distance, _ = spaces[0]
        print(f"{cell}: wide-metal space {distance * dbu:.3f} um on {name} ({rule}, {describe(rule)})")
    for rule, name, limit, distance, centre in spaces:
        if distance < limit:
            print(f"{cell}: violation {rule} {distance * dbu:.3f} um on {name} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
            violations += 1
    return violations


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on SG13G2 layouts")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()

    try:
        layers = read_layers(arguments.layers or kit_layer_table())
        violations = sum(check(path, layers) for path in arguments.layouts)
    except (RuleError, RuntimeError) as error:
        print(f"rules: error: {error}")
        print("rules: not measured")
        return 2
    print(f"rules: {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
