#!/usr/bin/env python3
# usage: layout_rules_cases.py FOLDER
# writes the small layouts of the rule script's tests into FOLDER, with cases.json
# holding what layout/rules.py must answer for each

import json
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    # contacted P+ active outside NWell
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)),
            ("Cont", (x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def mirrored(shapes):
    # the same layout turned about the y axis, shapes in reverse order
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in reversed(shapes)]


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    cases = []

    def case(name, shapes, violations, **expected):
        cases.append({"name": name, "files": [write(folder, name, shapes)], "violations": violations, **expected})

    # LU.b: the far edge of the N+ area sets the distance, the tie is taller than the area
    case("tie_19um", tie(-1, -5, 0, 7) + nplus(15, 0, 19, 2), 0, tie_um=19.0)
    case("tie_21um", tie(-1, -5, 0, 7) + nplus(17, 0, 21, 2), 1, tie_um=21.0)
    corner = tie(0, 0, 1, 1) + nplus(13, 10, 15, 14)
    case("tie_corner", corner, 0, tie_um=(14 ** 2 + 13 ** 2) ** 0.5)
    case("tie_in_nwell_ignored", tie(-1, -5, 0, 7) + nplus(3, 0, 5, 2) + [("NWell", (-3, -7, 2, 9))], 1,
         tie_um="none")
    case("tie_without_contact", [("Activ", (-1, -5, 0, 7)), ("pSD", (-1.2, -5.2, 0.2, 7.2))] + nplus(3, 0, 5, 2), 1,
         tie_um="none")
    case("nplus_in_nwell_only", nplus(3, 0, 5, 2) + [("NWell", (2, -1, 6, 3))], 0, tie_um=None)
    two = tie(-1, -5, 1, 7) + nplus(-18, 0, -17, 2) + nplus(11, 0, 13, 2)
    case("tie_two_areas", two, 0, tie_um=17.0)
    case("tie_two_areas_mirrored", mirrored(two), 0, tie_um=17.0)

    # wide-metal spacing beside a 1 um Metal2 line, 5 um of parallel run
    wide = [("Metal2", (0, 0, 1, 5))]
    case("m2_at_limit", wide + [("Metal2", (1.24, 0, 1.44, 5))], 0, space_um=0.24, rule="M2.e")
    case("m2_inside_limit", wide + [("Metal2", (1.23, 0, 1.43, 5))], 1, space_um=0.23, rule="M2.e")
    case("m2_line_not_wide", [("Metal2", (0, 0, 0.39, 5)), ("Metal2", (0.62, 0, 0.82, 5))], 0, space_um=None)
    case("m2_run_not_above_1um", wide + [("Metal2", (1.23, 2, 1.43, 3))], 0, space_um=None)
    both = wide + [("Metal2", (-0.4, 0, -0.2, 5)), ("Metal2", (1.23, 0, 1.43, 5))]
    case("m2_two_violations", both, 2, space_um=0.20, rule="M2.e")
    case("m2_two_violations_mirrored", mirrored(both), 2, space_um=0.20, rule="M2.e")
    case("m1_at_0.23um", [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.23, 0, 1.43, 5))], 0, space_um=0.23, rule="M1.e")
    case("m1_at_0.21um", [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.21, 0, 1.41, 5))], 1, space_um=0.21, rule="M1.e")
    case("m3_wide_and_long", [("Metal3", (0, 0, 12, 12)), ("Metal3", (12.5, 0, 13, 12))], 1,
         space_um=0.5, rule="M3.f")
    case("tm2_wide_and_long", [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10.9, 0, 12.9, 60))], 1,
         space_um=4.9, rule="TM2.bR")

    # inputs that must not pass
    cases.append({"name": "missing_file", "files": [os.path.join(folder, "absent.gds")], "error": True})
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    cases.append({"name": "garbled_file", "files": [garbled], "error": True})
    empty = write(folder, "no_checked_layer", [])
    cases.append({"name": "no_checked_layer", "files": [empty], "error": True})

    # a layer table of the kit's form that lacks pSD
    table = os.path.join(folder, "no_psd.lyp")
    with open(table, "w", encoding="utf-8") as handle:
        handle.write("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n")
        for name, (layer, datatype) in LAYERS.items():
            if name != "pSD":
                handle.write(f" <properties>\n  <name>{name}.drawing</name>\n"
                             f"  <source>{layer}/{datatype}</source>\n </properties>\n")
        for number, layer in ((4, 50), (5, 67)):
            handle.write(f" <properties>\n  <name>Metal{number}.drawing</name>\n"
                         f"  <source>{layer}/0</source>\n </properties>\n")
        handle.write("</layer-properties>\n")
    cases.append({"name": "missing_layer", "files": cases[0]["files"], "layers": table, "error": True})
    cases.append({"name": "garbled_layer_table", "files": cases[0]["files"], "layers": garbled, "error": True})

    with open(os.path.join(folder, "cases.json"), "w", encoding="utf-8") as handle:
        json.dump(cases, handle, indent=1)
    print(f"layout_rules_cases: {len(cases)} cases in {folder}")


if __name__ == "__main__":
    main()
