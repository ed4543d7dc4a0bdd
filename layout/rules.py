# ==============================================================================
# rules.py -- own measure of LU.b and wide-metal spacing
# ==============================================================================
# usage: $PYTHON_EXE layout/rules.py FILE.gds [FILE.gds ...]
# Prints, for each file's top cell, the count of each rule's violations:
#   LU.b        N+ areas outside an n-well with any part farther than 20 um from
#               a substrate tie (P+ Activ outside the n-well that holds a contact)
#   wide-metal  places beside a wide line closer than the wide-line space, over
#               a parallel run above the rule's; one count for each place
# Exit status: 0 clean, 1 a violation, 2 a missing or unreadable file.
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (kit layer map)
# ------------------------------------------------------------------------------
ACTIV      = (1, 0)
CONT       = (6, 0)
NSD_BLOCK  = (7, 21)
PSD        = (14, 0)
NWELL      = (31, 0)
PWELL_BLOCK = (46, 21)
METALS     = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
              "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ------------------------------------------------------------------------------
# Rules (um): name, metal, wider than, run above, least space
# ------------------------------------------------------------------------------
LU_B_REACH = 20.0
CIRCLE_SIDES = 64       # reach polygon inscribed in the circle: errs on the safe side
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.00, 50.0, 5.00),
]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def region(layout, top, ld):
    index = layout.find_layer(ld[0], ld[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top):
    """(N+ areas outside the n-well with a part beyond reach of every tie,
    N+ areas, ties)"""
    get = lambda ld: region(layout, top, ld)
    activ = get(ACTIV)
    pwell = top_extent(layout, top) - get(PWELL_BLOCK) - get(NWELL)
    n_plus = (activ - get(PSD) - get(NSD_BLOCK)) & pwell
    ties = ((activ & get(PSD)) & pwell).merged().interacting(get(CONT))
    areas = n_plus.merged().count()
    if n_plus.is_empty() or ties.is_empty():
        return areas, areas, ties.count()
    r = LU_B_REACH / layout.dbu
    disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                round(r * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                       for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(disc))
    reach = reach.merged() + ties
    beyond = n_plus - reach
    return n_plus.merged().interacting(beyond).count(), areas, ties.count()


def top_extent(layout, top):
    box = top.bbox()
    return db.Region(box.enlarged(1000, 1000))


def wide_spacing(layout, top):
    """{rule: places} for the wide-line space rules"""
    counts = {}
    for name, metal, width, run, space in WIDE_RULES:
        m = region(layout, top, METALS[metal])
        half = int(round(width / 2 / layout.dbu))
        wide = m.sized(-half).sized(half) & m        # parts wider than 'width'
        if wide.is_empty():
            counts[name] = 0
            continue
        # every close pair over the run, then those with a wide side over the run.
        # A two-layer check of the metal against its wide part misses two wide
        # lines: each line's own edge shields it from the other.
        run_dbu = int(round(run / layout.dbu))
        pairs = m.space_check(int(round(space / layout.dbu)), False,
                              db.Region.Euclidian, None, run_dbu + 1, None)
        wide_edges = wide.edges()
        markers = db.Region()
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                on_wide = db.Edges([edge]) & wide_edges
                if max((e.length() for e in on_wide.each()), default=0) > run_dbu:
                    markers.insert(pair.polygon(0))
                    break
        # one place may give a pair from each side: count merged markers
        counts[name] = markers.merged().count()
    return counts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def check(path):
    if not os.path.isfile(path):
        print(f"rules.py: {path}: no such file")
        return 2
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        print(f"rules.py: {path}: unreadable: {str(err).splitlines()[0]}")
        return 2
    tops = list(layout.top_cells())
    if len(tops) != 1:
        print(f"rules.py: {path}: {len(tops)} top cells, want one")
        return 2
    top = tops[0]
    lu, areas, ties = lu_b(layout, top)
    wide = wide_spacing(layout, top)
    total = sum(wide.values())
    detail = ", ".join(f"{k} {v}" for k, v in wide.items() if v)
    print(f"{path} ({top.name}):")
    print(f"  LU.b        {lu}  (of {areas} N+ areas; {ties} ties)")
    print(f"  wide-metal  {total}" + (f"  ({detail})" if detail else ""))
    return 1 if lu or total else 0


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]")
        return 2
    return max(check(p) for p in paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
