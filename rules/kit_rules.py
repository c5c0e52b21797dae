import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# Name, layer, width above which a line is wide, parallel run above which the rule
# applies, least space, all in um.
LATCHUP_DISTANCE = 20.0
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# N+ active outside every n-well, less what lies within reach of a p+ tie
def latchup(layout, top, dbu):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    outside = region(layout, top, PWELL_BLOCK) + nwell
    n_active = (activ - psd) - outside
    ties = (activ & psd) - outside
    reach = int(round(LATCHUP_DISTANCE / dbu))
    # Sizing by a round corner (mode 2 cuts the corners at 45 degrees) keeps the
    # reach within 4% of a true circle, on the strict side.
    covered = ties.sized(reach, reach, 2)
    left = n_active - covered
    left.merge()
    return left.count()


# Facing edges closer than space over a run above run, one side on a wide line
def wide_space(layout, top, dbu, layer, width, run, space):
    metal = region(layout, top, METALS[layer])
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    limit = int(round(space / dbu))
    least_run = int(round(run / dbu)) + 1
    pairs = metal.space_check(limit, False, db.Metrics.Projection, None, least_run, None)

    # Keep the pairs with one edge on a wide line. One violation can give a pair from
    # each side, so the count is of merged markers.
    markers = db.Region()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not db.Edges([edge]).interacting(wide).is_empty():
                markers.insert(pair.polygon(0))
                break
    markers.merge()
    return markers.count()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:  # klayout raises RuntimeError with its own text
        print(f"kit_rules: can't read {argv[1]}: {error}", file=sys.stderr)
        return 2
    if len(argv) == 3:
        top = layout.cell(argv[2])
        if top is None:
            print(f"kit_rules: no cell {argv[2]} in {argv[1]}", file=sys.stderr)
            return 2
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"kit_rules: {argv[1]} has {len(tops)} top cells; name one", file=sys.stderr)
            return 2
        top = tops[0]
    dbu = layout.dbu

    print(f"LU.b = {latchup(layout, top, dbu)}")
    for name, layer, width, run, space in WIDE_SPACE:
        print(f"{name} = {wide_space(layout, top, dbu, layer, width, run, space)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
