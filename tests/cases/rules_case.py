# ==============================================================================
# rules_case.py -- test layouts for layout/rules.py
# ==============================================================================
# write(folder) draws two small GDS files and returns their paths:
#   violating.gds  one LU.b violation; one of M1.e, M2.f, M3.e and TM2.bR each
#   clean.gds      the same shapes, moved just inside every rule
# Both hold decoys that no rule may count: an N+ area in an n-well, an N+ area
# near a tie, an uncontacted P+ area, narrow lines at 0.19 um, a short run, and
# a plate beside a line over a run under 10 um.
import os

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)

# (violating, clean) values, um
LU_FAR_END   = (21.5, 19.0)    # N+ strip's far end, from the tie's edge
M1_SPACE     = (0.20, 0.24)    # wide 0.5 line beside a narrow one, run 5
M3_SPACE     = (0.22, 0.26)    # narrow 0.3 line beside a wide 0.5 one, run 3
M2_PLATE_GAP = (0.50, 0.70)    # 12 x 12 plate beside a 0.3 line, run 12
TM2_SPACE    = (4.00, 5.50)    # two 6 um lines, run 60


def box(cell, layout, ld, x1, y1, x2, y2):
    cell.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, layout, x, y):
    """a contacted P+ tie, 1 x 1 um at (x, y)"""
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def draw(path, k):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules_case")
    b = lambda ld, *xy: box(top, layout, ld, *xy)
    # LU.b: tie at x -1..0; N+ strip from 0.5 to the far end
    tie(top, layout, -1.0, 0.0)
    b(ACTIV, 0.5, 0.0, LU_FAR_END[k], 1.0)
    b(ACTIV, 3.0, 5.0, 10.0, 6.0)                        # N+ near the tie
    b(ACTIV, 30.0, 0.0, 31.0, 1.0)                       # uncontacted P+
    b(PSD, 29.9, -0.1, 31.1, 1.1)
    b(NWELL, 60.0, -1.0, 80.0, 10.0)                     # N+ in an n-well
    b(ACTIV, 65.0, 2.0, 75.0, 3.0)
    y = 40.0
    # M1.e: wide line, then a narrow line above it
    b(M1, 0.0, y, 5.0, y + 0.5)
    b(M1, 0.0, y + 0.5 + M1_SPACE[k], 5.0, y + 0.7 + M1_SPACE[k])
    b(M1, 8.0, y, 13.0, y + 0.5)                         # short run: 0.8 um
    b(M1, 8.0, y + 0.7, 8.8, y + 0.9)
    b(M1, 16.0, y, 21.0, y + 0.28)                       # narrow pair at 0.19
    b(M1, 16.0, y + 0.47, 21.0, y + 0.75)
    # M3.e: narrow line, then a wide line above it
    b(M3, 0.0, y, 3.0, y + 0.3)
    b(M3, 0.0, y + 0.3 + M3_SPACE[k], 3.0, y + 0.8 + M3_SPACE[k])
    # M2.f: 12 um plate and a 0.3 um line beside it
    y = 50.0
    b(M2, 0.0, y, 12.0, y + 12.0)
    b(M2, 12.0 + M2_PLATE_GAP[k], y, 12.3 + M2_PLATE_GAP[k], y + 12.0)
    # Metal4: the same beside a run of 8 um only
    b(M4, 0.0, y, 12.0, y + 12.0)
    b(M4, 12.5, y, 12.8, y + 8.0)
    # TM2.bR: two 6 um lines, 60 um long
    y = 80.0
    b(TM2, 0.0, y, 60.0, y + 6.0)
    b(TM2, 0.0, y + 6.0 + TM2_SPACE[k], 60.0, y + 12.0 + TM2_SPACE[k])
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    layout.write(path, opts)
    return path


def write(folder):
    os.makedirs(folder, exist_ok=True)
    return (draw(os.path.join(folder, "violating.gds"), 0),
            draw(os.path.join(folder, "clean.gds"), 1))
