# ==============================================================================
# core.py -- Wetgap core leaf blocks, drawn with klayout.db
# ==============================================================================
# Writes build/layout/{npn_array,sub_mirror,op1_pair}.gds, one top cell each, with
# the ports of ip/{cell}.sp labelled on metal. Run with $PYTHON_EXE from the root.
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Sizes and unit counts (ip/npn_array.sp, ip/sub_mirror.sp, ip/op1_pair.sp)
# ------------------------------------------------------------------------------
NPN_Q1_UNITS      = 36       # K1, diode-connected at X
NPN_Q2_UNITS      = 288      # 8*K1, diode-connected at YB
NPN_BALANCE_UNITS = 224      # C = B = E = X (leakage balance, see ip/npn_array.sp)
NPN_INNER_DUMMIES = 28       # balance sites left as dummies: 7*K1 - 224
NPN_DUMMY_RINGS   = 1        # rings of dummy units, every terminal on VSS

MIRROR_W          = 3.0      # um, unit NMOS
MIRROR_L          = 100.0    # um
MN5_UNITS         = 8        # to W
MN6_UNITS         = 7        # to X
MN7_UNITS         = 7        # to Y
MIRROR_DUMMIES    = 1        # at each end of the row

PAIR_W            = 20.0     # um, one PMOS half
PAIR_L            = 2.0      # um
PAIR_HALVES       = 2        # halves a side: the cross-quad needs two

OUT_DIR           = "build/layout"

# ------------------------------------------------------------------------------
# Layers (kit layer map, GDS number/datatype)
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
VIA_UP  = {METAL1: (VIA1, METAL2), METAL2: (VIA2, METAL3), METAL3: (VIA3, METAL4)}

# ------------------------------------------------------------------------------
# Rules used by the drawing (kit DRC values, um)
# ------------------------------------------------------------------------------
VIA_SIZE    = 0.19     # V1.a, Vn.a
VIA_SPACE   = 0.22     # V1.b, Vn.b
VIA_PAD     = 0.40     # metal square around a lone via (>= 0.05 endcap)
CONT_SIZE   = 0.16     # Cnt.a
RAIL_W      = 0.60     # routing rails on Metal3
TRUNK_W     = 2.00     # vertical trunks on Metal4
TRUNK_GAP   = 1.00

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
KIT_CELLS_GDS = KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def um(value):
    """value in um as the PCell's string"""
    return f"{value:g}u"


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------
def load_kit_pcells():
    """registers the library SG13_dev (the kit's PCells)"""
    base = KIT + "/libs.tech/klayout/python"
    for path in (base, base + "/pycell4klayout-api/source/python"):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"core.py: the kit has no PCell {name}")
    return cell


# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, ld):
        return self.layout.layer(ld[0], ld[1])

    def box(self, ld, x1, y1, x2, y2):
        self.top.shapes(self.layer(ld)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, ld, x, y, size):
        h = size / 2
        self.box(ld, x - h, y - h, x + h, y + h)

    def via(self, lower, x, y, pad=VIA_PAD):
        """one via from metal 'lower' to the next, with pads on both"""
        cut, upper = VIA_UP[lower]
        self.square(lower, x, y, pad)
        self.square(cut, x, y, VIA_SIZE)
        self.square(upper, x, y, pad)

    def stack(self, lower, upper, x, y):
        """vias from metal 'lower' up to metal 'upper' at one point"""
        order = [METAL1, METAL2, METAL3, METAL4]
        for m in order[order.index(lower):order.index(upper)]:
            self.via(m, x, y)

    def via_row(self, lower, x1, x2, y):
        """a row of vias along x within [x1, x2] at height y"""
        pitch = VIA_SIZE + VIA_SPACE
        n = max(1, int((x2 - x1 - 0.1 - VIA_SIZE) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (n - 1) * pitch / 2
        cut, _ = VIA_UP[lower]
        for i in range(n):
            self.square(cut, x0 + i * pitch, y, VIA_SIZE)

    def via_column(self, lower, x, y1, y2, pitch=1.0):
        """vias along y within [y1, y2] at x (metal drawn by the caller)"""
        n = max(1, int((y2 - y1 - VIA_SIZE) / pitch) + 1)
        y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
        cut, _ = VIA_UP[lower]
        for i in range(n):
            self.square(cut, x, y0 + i * pitch, VIA_SIZE)

    def place(self, cell, x, y, rot=0, mirror=False):
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))

    def label(self, metal, name, x1, y1, x2, y2):
        """a port: pin shape and text on the metal's pin layer"""
        self.box(PIN[metal], x1, y1, x2, y2)
        self.top.shapes(self.layer(PIN[metal])).insert(
            db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def write(self, path):
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False    # a plain GDS: no PCell records
        self.layout.write(path, opts)


def trunks(d, names, x_inner, side, y1, y2):
    """vertical Metal4 trunks beside a block; returns {name: (x1, x2)}"""
    spans = {}
    for k, name in enumerate(names):
        if side < 0:
            x2 = x_inner - k * (TRUNK_W + TRUNK_GAP)
            x1 = x2 - TRUNK_W
        else:
            x1 = x_inner + k * (TRUNK_W + TRUNK_GAP)
            x2 = x1 + TRUNK_W
        d.box(METAL4, x1, y1, x2, y2)
        spans[name] = (x1, x2)
    return spans


def rail_to_trunk(d, span, y):
    """Via3 row where a Metal3 rail at y crosses its own trunk"""
    d.via_row(METAL3, span[0], span[1], y)


# ------------------------------------------------------------------------------
# npn_array: common centroid, dummy ring
# ------------------------------------------------------------------------------
# Unit: the kit's npn13G2 cell (emitter on Metal2 at its centre, base strip on
# Metal1 below, collector strip above, a P+ ring round it). Units abut at their
# pSD edges. Every row gap holds three Metal3 rails, VSS, X and YB; a unit
# takes its collector and emitter up into the gap above it and its base down
# into the gap below, each on its own riser, so that every terminal picks its
# net by where its via lands. Metal4 trunks at both sides join the rails.
NPN_RAIL = {"VSS": 2.20, "X": 3.40, "YB": 4.60}   # above the lower unit's centre
NPN_C_X  = 0.70     # collector riser (Metal1) and its via stack
NPN_B_X  = -0.70    # base riser (Metal1) and its via stack
NPN_RISER_W = 0.40
NPN_E_STUB = 0.40   # emitter riser width on Metal2
NPN_RING_CONT_X = 2.90  # ring contacts: mid-line of the ring's side bars


def npn_roles():
    """{(col, row): role} over the whole array, dummies included"""
    active = NPN_Q1_UNITS + NPN_Q2_UNITS + NPN_BALANCE_UNITS + NPN_INNER_DUMMIES
    side = int(round(math.sqrt(active)))
    half = side // 2
    q1_side = int(round(math.sqrt(NPN_Q1_UNITS)))
    if side * side != active or side % 2 or q1_side ** 2 != NPN_Q1_UNITS or q1_side % 2:
        raise SystemExit("core.py: npn_array wants a square array of even side and "
                         "a square, even-sided Q1 grid")
    if NPN_Q2_UNITS % 4 or NPN_BALANCE_UNITS % 4 or NPN_INNER_DUMMIES % 4:
        raise SystemExit("core.py: Q2 and balance counts must split into four quadrants")
    # one quadrant (half x half), mirrored to the other three
    q1_n = q1_side // 2
    step = half / q1_n
    q1_cells = {int(step * (k + 0.25)) for k in range(q1_n)}
    quad = {}
    for i in range(half):
        for j in range(half):
            if i in q1_cells and j in q1_cells:
                quad[(i, j)] = "Q1"
    rest = [(i, j) for j in range(half) for i in range(half) if (i, j) not in quad]
    # Q2 first on the odd cells (i + j odd), a checkerboard against Q1 and the
    # balance units, which share the even cells (Q1's grid is even, i = j)
    rest.sort(key=lambda c: ((c[0] + c[1]) % 2 == 0, c[1], c[0]))
    # the inner dummies take every eighth even cell, spread through the quadrant
    n_q2, n_bal = NPN_Q2_UNITS // 4, NPN_BALANCE_UNITS // 4
    even = rest[n_q2:]
    pick = set(even[k * len(even) // (NPN_INNER_DUMMIES // 4) + len(even) // (NPN_INNER_DUMMIES // 2)]
               for k in range(NPN_INNER_DUMMIES // 4))
    for k, cell in enumerate(rest):
        quad[cell] = "Q2" if k < n_q2 else ("DUMMY" if cell in pick else "BAL")
    roles = {}
    r = NPN_DUMMY_RINGS
    total = side + 2 * r
    for i in range(total):
        for j in range(total):
            a, b = i - r, j - r
            if not (0 <= a < side and 0 <= b < side):
                roles[(i, j)] = "DUMMY"
                continue
            qa = a if a < half else side - 1 - a
            qb = b if b < half else side - 1 - b
            roles[(i, j)] = quad[(qa, qb)]
    counts = {k: list(roles.values()).count(k) for k in ("Q1", "Q2", "BAL")}
    if counts != {"Q1": NPN_Q1_UNITS, "Q2": NPN_Q2_UNITS, "BAL": NPN_BALANCE_UNITS}:
        raise SystemExit(f"core.py: npn_array placed {counts}")
    return roles, total


# terminal nets (collector, base, emitter) of each role; substrate is VSS
NPN_NETS = {
    "Q1":    ("X", "X", "VSS"),
    "Q2":    ("YB", "YB", "VSS"),
    "BAL":   ("X", "X", "X"),
    "DUMMY": ("VSS", "VSS", "VSS"),
}


def draw_npn_array():
    d = Drawing("npn_array")
    kit = db.Layout()
    kit.read(KIT_CELLS_GDS)
    unit = d.layout.create_cell("npn13G2")
    unit.copy_tree(kit.cell("npn13G2"))
    bb = unit.dbbox()
    px, py = round(bb.width(), 3), round(bb.height(), 3)    # abut at pSD
    roles, n = npn_roles()
    nets = {cell: NPN_NETS[role] for cell, role in roles.items()}

    def rail_y(gap, net):
        """gap g lies above row g-1"""
        return (gap - 1) * py + NPN_RAIL[net]

    for (i, j), (c_net, b_net, e_net) in sorted(nets.items()):
        x, y = i * px, j * py
        d.place(unit, x, y)
        # collector: Metal1 riser from its strip up to its rail in the gap above
        yc = rail_y(j + 1, c_net)
        d.box(METAL1, x + NPN_C_X - NPN_RISER_W / 2, y + 1.02,
              x + NPN_C_X + NPN_RISER_W / 2, yc + VIA_PAD / 2)
        d.stack(METAL1, METAL3, x + NPN_C_X, yc)
        # base: Metal1 riser from its strip down to its rail in the gap below
        yb = rail_y(j, b_net)
        d.box(METAL1, x + NPN_B_X - NPN_RISER_W / 2, yb - VIA_PAD / 2,
              x + NPN_B_X + NPN_RISER_W / 2, y - 1.01)
        d.stack(METAL1, METAL3, x + NPN_B_X, yb)
        # emitter: Metal2 riser from its plate up to its rail in the gap above
        ye = rail_y(j + 1, e_net)
        d.box(METAL2, x - NPN_E_STUB / 2, y + 0.70, x + NPN_E_STUB / 2, ye + VIA_PAD / 2)
        d.via(METAL2, x, ye)
        # substrate: contacts on the ring's side bars, up to the VSS rail above
        yv = rail_y(j + 1, "VSS")
        for sx in (-NPN_RING_CONT_X, NPN_RING_CONT_X):
            d.square(CONT, x + sx, yv, CONT_SIZE)
            d.square(METAL1, x + sx, yv, 0.36)
            d.stack(METAL1, METAL3, x + sx, yv)

    # rails in every gap, trunks at both sides
    x_lo, x_hi = bb.left, (n - 1) * px + bb.right
    y_lo, y_hi = rail_y(0, "VSS") - 1.0, rail_y(n, "YB") + 1.0
    order = ["VSS", "X", "YB"]
    left = trunks(d, order, x_lo - TRUNK_GAP, -1, y_lo, y_hi)
    right = trunks(d, order, x_hi + TRUNK_GAP, +1, y_lo, y_hi)
    xa = min(s[0] for s in left.values())
    xb = max(s[1] for s in right.values())
    for gap in range(n + 1):
        for net in order:
            y = rail_y(gap, net)
            d.box(METAL3, xa, y - RAIL_W / 2, xb, y + RAIL_W / 2)
            rail_to_trunk(d, left[net], y)
            rail_to_trunk(d, right[net], y)
    for net in order:
        x1, x2 = left[net]
        d.label(METAL4, net, x1, y_lo, x2, y_lo + 2.0)
    return d


# ------------------------------------------------------------------------------
# sub_mirror: interdigitated row, dummy at each end
# ------------------------------------------------------------------------------
# Unit NMOS turned upright (gate along y): source strip at the bottom, drain at
# the top. Units stand in pairs that face each other across a gap holding both
# gate contacts; a substrate tie (ptap1) runs the full height between pairs,
# so every unit has a tie on one side. Sources and ties join a Metal1 VSS bus
# below the row, gates a Metal2 SG bus, drains Metal3 rails W, X, Y above.
MIR_TIE_W   = 0.78     # ptap1's least width
MIR_TIE_GAP = 0.60     # unit Activ to tie Activ
MIR_PAD_GAP = 2.00     # between the Activ of a pair, gate contacts inside
MIR_PAD_Y   = 1.00     # gate contact pads, above the source end
MIR_BUS_Y   = (-2.0, -1.0)     # Metal1 VSS bus
MIR_RAIL    = {"W": 102.6, "X": 103.6, "Y": 104.6}   # Metal3 drain rails (+ L - 100)


def mirror_order():
    """unit order in the row: a group name per slot, mirror pairs about the centre"""
    groups = {"W": MN5_UNITS, "X": MN6_UNITS, "Y": MN7_UNITS}
    n = sum(groups.values())
    if n % 2:
        raise SystemExit("core.py: sub_mirror wants an even number of units")
    npairs = n // 2
    odd = [g for g, c in groups.items() if c % 2]
    if len(odd) not in (0, 2):
        raise SystemExit("core.py: sub_mirror can pair at most two odd groups")
    # the two odd groups share split pairs (one slot each), interleaved; the
    # others fill whole mirror pairs
    split = min(groups[g] for g in odd) if odd else 0
    whole = {g: (c - split) // 2 if g in odd else c // 2 for g, c in groups.items()}
    kinds = []
    for g, c in whole.items():
        kinds += [g] * c
    kinds += ["split"] * split
    # spread the pair kinds over the pair slots, outermost first (largest remainder)
    share = {k: kinds.count(k) / npairs for k in set(kinds)}
    acc = {k: 0.0 for k in share}
    left = {k: kinds.count(k) for k in share}
    plan = []
    for _ in range(npairs):
        for k in acc:
            acc[k] += share[k]
        k = max((k for k in acc if left[k]), key=lambda k: (acc[k], k))
        acc[k] -= 1
        left[k] -= 1
        plan.append(k)
    slots = [None] * n
    for p, k in enumerate(plan):
        a, b = p, n - 1 - p
        if k == "split":
            slots[a], slots[b] = odd[0], odd[1]
        else:
            slots[a] = slots[b] = k
    # split pairs: the orientation of each that brings both centroids nearest
    # the centre, then the fewest neighbours of one group
    if odd:
        pairs = [p for p in range(npairs) if slots[p] in odd]
        best = None
        for mask in range(1 << len(pairs)):
            trial = list(slots)
            for bit, p in enumerate(pairs):
                if slots[p] == slots[n - 1 - p]:
                    continue
                if mask >> bit & 1:
                    trial[p], trial[n - 1 - p] = trial[n - 1 - p], trial[p]
            err = sum(abs(sum(i for i, g in enumerate(trial) if g == o) / groups[o]
                          - (n - 1) / 2) for o in odd)
            runs = sum(trial[i] == trial[i + 1] for i in range(n - 1))
            key = (round(err, 6), runs, mask)
            if best is None or key < best[0]:
                best = (key, trial)
        slots = best[1]
    return slots


def draw_sub_mirror():
    d = Drawing("sub_mirror")
    unit = pcell(d.layout, "nmos", {"w": um(MIRROR_W), "l": um(MIRROR_L), "ng": "1"})
    ub = unit.dbbox()
    act_h = round(ub.width(), 3)      # Activ length along the row's height
    tie = pcell(d.layout, "ptap1", {"w": um(MIR_TIE_W), "l": um(act_h)})
    order = ["DUMMY"] * MIRROR_DUMMIES + mirror_order() + ["DUMMY"] * MIRROR_DUMMIES
    if len(order) % 2:
        raise SystemExit("core.py: sub_mirror pairs want an even row")
    w = MIRROR_W
    pair_pitch = MIR_TIE_W + 2 * MIR_TIE_GAP + 2 * w + MIR_PAD_GAP
    npairs = len(order) // 2
    top_drain = act_h - 0.07                # drain strip's upper end (PCell)
    rail = {k: v + MIRROR_L - 100.0 for k, v in MIR_RAIL.items()}
    units = []                              # (x of Activ, side of pad, net)
    for p in range(npairs + 1):
        xt = p * pair_pitch
        d.place(tie, xt, 0)
        d.box(METAL1, xt + 0.14, MIR_BUS_Y[0], xt + 0.64, 0.5)   # tie to VSS bus
        if p == npairs:
            break
        xl = xt + MIR_TIE_W + MIR_TIE_GAP
        xr = xl + w + MIR_PAD_GAP
        units.append((xl, +1, order[2 * p]))
        units.append((xr, -1, order[2 * p + 1]))
    width = npairs * pair_pitch + MIR_TIE_W
    for k, (x0, side, net) in enumerate(units):
        # nmos PCell has its gate along x: turn it upright, Activ at x0..x0+w
        d.place(unit, x0 + w, 0, rot=90)
        # source: strip at the bottom down to the VSS bus
        d.box(METAL1, x0 + 0.5, MIR_BUS_Y[0], x0 + w - 0.5, 0.23)
        # gate contact on the pad side, at the source end
        edge = x0 + w if side > 0 else x0
        s = side
        d.box(GATPOLY, edge + s * 0.10, MIR_PAD_Y, edge + s * 0.53, MIR_PAD_Y + 0.5)
        d.square(CONT, edge + s * 0.38, MIR_PAD_Y + 0.25, CONT_SIZE)
        d.box(METAL1, edge + s * 0.25, MIR_PAD_Y + 0.05, edge + s * 0.85, MIR_PAD_Y + 0.45)
        xc = x0 + w / 2
        if net == "DUMMY":
            # gate down to the VSS bus; drain across to the tie beside it
            d.box(METAL1, edge + s * 0.25, MIR_BUS_Y[0], edge + s * 0.85, MIR_PAD_Y + 0.45)
            xt = x0 - MIR_TIE_GAP - MIR_TIE_W if side > 0 else x0 + w + MIR_TIE_GAP
            d.box(METAL1, x0 + 0.5, top_drain - 0.16, x0 + w - 0.5, top_drain + 0.9)
            xs = (xt + 0.14, xt + 0.64, x0 + 0.5, x0 + w - 0.5)
            d.box(METAL1, min(xs), top_drain + 0.3, max(xs), top_drain + 0.9)
            d.box(METAL1, xt + 0.14, top_drain - 1.0, xt + 0.64, top_drain + 0.9)
            continue
        d.square(VIA1, edge + s * 0.695, MIR_PAD_Y + 0.25, VIA_SIZE)
        # drain: strip up to a via, Metal2 riser to its rail
        d.box(METAL1, x0 + 0.5, top_drain - 0.16, x0 + w - 0.5, top_drain + 0.9)
        yv = top_drain + 0.6
        d.via(METAL1, xc, yv)
        d.box(METAL2, xc - 0.2, yv - 0.2, xc + 0.2, rail[net] + 0.2)
        d.via(METAL2, xc, rail[net])
    # buses and rails
    d.box(METAL1, 0, MIR_BUS_Y[0], width, MIR_BUS_Y[1])
    first = min(x for x, s, n in units if n != "DUMMY") - MIR_PAD_GAP
    last = max(x for x, s, n in units if n != "DUMMY") + w + MIR_PAD_GAP
    d.box(METAL2, first, MIR_PAD_Y, last, MIR_PAD_Y + 0.5)
    for net, y in rail.items():
        d.box(METAL3, 0, y - RAIL_W / 2, width, y + RAIL_W / 2)
        d.label(METAL3, net, 0, y - RAIL_W / 2, 2.0, y + RAIL_W / 2)
    d.label(METAL1, "VSS", 0, MIR_BUS_Y[0], 2.0, MIR_BUS_Y[1])
    d.label(METAL2, "SG", first, MIR_PAD_Y, first + 2.0, MIR_PAD_Y + 0.5)
    return d


# ------------------------------------------------------------------------------
# op1_pair: cross-quad A B / B A in one n-well
# ------------------------------------------------------------------------------
# PMOS as the PCell draws it (gate along y, source strip left, drain strip
# right), all four the same way round. Gate contacts above each device; Metal2
# strips over source and drain; Metal3 lines over each row pick S, DA, DB;
# gate rails GA, GB above each row. A's trunks stand left, B's right, S both.
PAIR_COL_GAP = 2.00    # Activ to Activ between the two columns
PAIR_ROW_GAP = 3.50    # Activ to Activ between the rows (gate rails inside)
PAIR_TAP_GAP = 1.00    # device Activ to ntap Activ
PAIR_TAP_W   = 1.00    # ntap1 1 um wide (NBL.a)
PAIR_LINE    = {"S": 0.2, "DA": 0.5, "DB": 0.8}      # Metal3 lines, share of W
PAIR_GATE    = {"GA": 0.95, "GB": 1.95}              # gate rails above W
PAIR_CONT_PITCH = 0.50  # gate contacts along the poly pad


def draw_op1_pair():
    if PAIR_HALVES != 2:
        raise SystemExit("core.py: op1_pair's cross-quad wants two halves a side")
    d = Drawing("op1_pair")
    dev = pcell(d.layout, "pmos", {"w": um(PAIR_W), "l": um(PAIR_L), "ng": "1"})
    act_w = PAIR_L + 2 * 0.34                        # Activ across the gate (PCell)
    col_pitch = act_w + PAIR_COL_GAP
    row_pitch = PAIR_W + PAIR_ROW_GAP
    quad = [["A", "B"], ["B", "A"]]                  # [row][col]
    height = row_pitch + PAIR_W
    tap_l = height
    tap = pcell(d.layout, "ntap1", {"w": um(PAIR_TAP_W), "l": um(tap_l)})
    x_tap_left = -PAIR_TAP_GAP - PAIR_TAP_W
    x_tap_right = col_pitch + act_w + PAIR_TAP_GAP
    d.place(tap, x_tap_left, 0)
    d.place(tap, x_tap_right, 0)
    gate_rail = lambda r, g: r * row_pitch + PAIR_W + PAIR_GATE[g]
    line = lambda r, n: r * row_pitch + PAIR_W * PAIR_LINE[n]
    for r in range(2):
        for c in range(2):
            side = quad[r][c]
            x0, y0 = c * col_pitch, r * row_pitch
            d.place(dev, x0, y0)
            # source and drain: widened Metal1, Metal2 strip, vias along
            for xs, net in ((x0 + 0.14, "S"), (x0 + act_w - 0.14, "D" + side)):
                d.box(METAL1, xs - 0.14, y0, xs + 0.14, y0 + PAIR_W)
                d.box(METAL2, xs - 0.2, y0 + 0.1, xs + 0.2, y0 + PAIR_W - 0.1)
                d.via_column(METAL1, xs, y0 + 0.3, y0 + PAIR_W - 0.3)
                d.square(VIA2, xs, line(r, net), VIA_SIZE)
            # gate: poly pad above the channel, contacts, Metal1, riser to its rail
            xg1, xg2 = x0 + 0.34, x0 + 0.34 + PAIR_L
            d.box(GATPOLY, xg1, y0 + PAIR_W, xg2, y0 + PAIR_W + 0.6)
            xm = (xg1 + xg2) / 2
            n_cont = int((PAIR_L - 0.30 - CONT_SIZE) / PAIR_CONT_PITCH) + 1
            for k in range(n_cont):
                xc = xm + (k - (n_cont - 1) / 2) * PAIR_CONT_PITCH
                d.square(CONT, xc, y0 + PAIR_W + 0.32, CONT_SIZE)
            d.box(METAL1, xg1 + 0.1, y0 + PAIR_W + 0.19, xg2 - 0.1, y0 + PAIR_W + 0.75)
            g = "G" + side
            d.via(METAL1, xm, y0 + PAIR_W + 0.55)
            d.box(METAL2, xm - 0.2, y0 + PAIR_W + 0.35, xm + 0.2, gate_rail(r, g) + 0.2)
            d.via(METAL2, xm, gate_rail(r, g))
    # n-well round devices and taps
    d.box(NWELL, x_tap_left - 0.24, -0.31, x_tap_right + PAIR_TAP_W + 0.24, tap_l + 0.31)
    # trunks: A's left, B's right, S both sides
    x_lo, x_hi = x_tap_left - TRUNK_GAP, x_tap_right + PAIR_TAP_W + TRUNK_GAP
    y_lo, y_hi = -1.5, gate_rail(1, "GB") + 1.0
    left = trunks(d, ["S", "DA", "GA"], x_lo, -1, y_lo, y_hi)
    right = trunks(d, ["S", "DB", "GB"], x_hi, +1, y_lo, y_hi)
    xa = min(s[0] for s in left.values())
    xb = max(s[1] for s in right.values())
    for r in range(2):
        for net in PAIR_LINE:
            y = line(r, net)
            d.box(METAL3, xa, y - RAIL_W / 2, xb, y + RAIL_W / 2)
            for span in (left.get(net), right.get(net)):
                if span:
                    rail_to_trunk(d, span, y)
        for g in PAIR_GATE:
            y = gate_rail(r, g)
            d.box(METAL3, xa, y - RAIL_W / 2, xb, y + RAIL_W / 2)
            rail_to_trunk(d, (left if g == "GA" else right)[g], y)
        # ntaps to the S line of the row
        for xt in (x_tap_left, x_tap_right):
            d.stack(METAL1, METAL3, xt + PAIR_TAP_W / 2, line(r, "S"))
    for net, span in list(left.items()) + [(k, v) for k, v in right.items() if k != "S"]:
        d.label(METAL4, net, span[0], y_lo, span[1], y_lo + 2.0)
    return d


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    load_kit_pcells()
    os.makedirs(OUT_DIR, exist_ok=True)
    for draw in (draw_npn_array, draw_sub_mirror, draw_op1_pair):
        d = draw()      # one block at a time: the kit's PCells are not thread-safe
        path = f"{OUT_DIR}/{d.top.name}.gds"
        d.write(path)
        bb = d.top.dbbox()
        print(f"{d.top.name}: {path}, {bb.width():.2f} x {bb.height():.2f} um, "
              f"{bb.width() * bb.height():.0f} um2")


if __name__ == "__main__":
    main()
