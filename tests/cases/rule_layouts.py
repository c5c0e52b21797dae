import sys

import klayout.db as db

# Writes the small layouts of the rule tests into the folder given, each with a known
# count of violations. Usage: $PYTHON_EXE tests/cases/rule_layouts.py FOLDER

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "TopMetal2": (134, 0),
}


def write(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in boxes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(f"{folder}/{name}.gds")


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


CASES = {
    # N+ 10 um long, tie 5 um away
    "clean": tie(0, 0) + [("Activ", (6, 0, 16, 2))],

    # N+ strip 40 um long from a tie at its left end, so its right part is out of reach
    "latchup_far": tie(0, 0) + [("Activ", (2, 0, 42, 2))],

    # the same strip inside an n-well is no N+ outside a well
    "latchup_in_well": tie(0, 0) + [("Activ", (2, 0, 42, 2)), ("NWell", (1.5, -1, 43, 3))],

    # Metal1: wide (0.5) beside narrow (0.2) at 0.21 over 5 um, in both orders
    "metal1_wide_left": [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.71, 0, 0.91, 5))],
    "metal1_wide_right": [("Metal1", (0, 0, 0.2, 5)), ("Metal1", (0.41, 0, 0.91, 5))],

    # Metal1 at 0.23 is legal beside a wide line, and so is 0.21 between narrow lines
    # or over a run of only 0.8 um
    "metal1_legal": [
        ("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.73, 0, 0.93, 5)),
        ("Metal1", (3, 0, 3.25, 5)), ("Metal1", (3.46, 0, 3.71, 5)),
        ("Metal1", (6, 0, 6.5, 0.8)), ("Metal1", (6.71, 0, 6.91, 0.8)),
    ],

    # Metal2 at 0.23 beside a wide line breaks the 0.24 of Metal2 to Metal5
    "metal2_wide": [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.73, 0, 0.93, 5))],

    # two wide Metal2 lines at 0.22
    "metal2_both_wide": [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0.72, 0, 1.22, 5))],

    # lines of 12 um over a run of 12 um at 0.5 break the 0.6 rule
    "metal1_very_wide": [("Metal1", (0, 0, 12, 12)), ("Metal1", (12.5, 0, 24.5, 12))],

    # TopMetal2 lines of 6 um over 60 um at 4 um
    "topmetal2_wide": [("TopMetal2", (0, 0, 6, 60)), ("TopMetal2", (10, 0, 16, 60))],
}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rule_layouts.py FOLDER", file=sys.stderr)
        sys.exit(2)
    for name, boxes in CASES.items():
        write(sys.argv[1], name, boxes)
