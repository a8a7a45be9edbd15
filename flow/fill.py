"""Fill a block into a finished tile: our own fill generator (issue 7).

Usage:
  python fill.py IN.gds CELL OUT.gds REPORT.tsv [--margin UM|auto]
                 [--keepout RULE=UM]... [--nofill]

Reads CELL from IN.gds and writes OUT.gds whose top cell CELL is the finished
tile: the design, a prBoundary (189/0) rectangle, and a child cell CELL_fill
holding the fill shapes on the kit's filler datatypes (x/22). REPORT.tsv gets
the boundary, the margin and the global densities this script computes (the
same formula as the kit's density.drc: drawn + filler (+ Activ mask), minus
slits, over the prBoundary area).

Boundary (the area the kit deck divides by): the design's bounding box grown
by a fill margin, on a 0.01 um grid. With --margin auto (default) the margin is
the smallest of MARGINS for which every global density lands inside its kit
window with GUARD percentage points to spare: an analog block with resistor
arrays and wide spaces has little Activ/GatPoly of its own, and the margin,
filled with the regular pattern, pulls each layer towards the pattern's own
density (which sits well inside every window). If the design already carries
a prBoundary, that boundary is used as it is (no margin).

Fill placement: per layer, the region allowed for fill is the boundary (inset
by half the fill-to-fill space, so abutting tiles stay legal) minus every
keep-out of KEEPOUT (drawn layers grown by the kit's filler spacing rules, and
the layer itself) and minus the exclusion layers (x/23 nofill, NoMetFiller).
The patterns of PATTERNS are placed in order by KLayout's fill_region with a
per-polygon origin, each into what its layers' allowed regions leave after the
fill already placed; leftovers are filled again (up to PASSES times) so fill
also packs against the keep-out edges; placements are rounded onto the 5 nm
grid. Activ and GatPoly fill never overlap (ACT_POLY_GAP): the kit's LVS deck
joins filler into Activ/GatPoly (layers_definitions.lvs), so an overlap would
extract a MOS device (and raise the GFil.j end-cap case); metal fill keeps
MFil.c / TMnFil.c from drawn metal, so it never joins a net or grows a drawn
plate (the Slt slit rules concern drawn plates above 30/35 um; no fill shape
is wider than 10 um).

Test knobs (planted faults only): --keepout RULE=UM replaces the distance of
keep-out RULE (e.g. AFil.c1=0.10 must make the kit's AFil.c1 fire);
--nofill writes the tile with its boundary but without fill (density must fail).
"""
import math
import sys
import argparse
import klayout.db as db

# --- GDS layers (layer, datatype): SG13G2_os_layout_rules.pdf layer table, as
# read by the kit deck's layers_def.drc -------------------------------------------
L = {
    "Activ": (1, 0), "Activ.mask": (1, 20), "Activ.filler": (1, 22), "Activ.nofill": (1, 23),
    "GatPoly": (5, 0), "GatPoly.filler": (5, 22), "GatPoly.nofill": (5, 23),
    "Cont": (6, 0), "nSD.block": (7, 21), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.filler": (8, 22), "Metal1.nofill": (8, 23), "Metal1.slit": (8, 24),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.filler": (10, 22), "Metal2.nofill": (10, 23), "Metal2.slit": (10, 24),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.filler": (30, 22), "Metal3.nofill": (30, 23), "Metal3.slit": (30, 24),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.filler": (50, 22), "Metal4.nofill": (50, 23), "Metal4.slit": (50, 24),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.filler": (67, 22), "Metal5.nofill": (67, 23), "Metal5.slit": (67, 24),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.filler": (126, 22), "TopMetal1.nofill": (126, 23), "TopMetal1.slit": (126, 24),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.filler": (134, 22), "TopMetal2.nofill": (134, 23), "TopMetal2.slit": (134, 24),
    "RES": (24, 0), "TRANS": (26, 0), "IND": (27, 0), "SalBlock": (28, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "PWell.block": (46, 21),
    "EXTBlock": (111, 0), "PolyRes": (128, 0), "NoMetFiller": (160, 0),
    "prBoundary": (189, 0), "EdgeSeal.boundary": (39, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
TOPMETALS = ["TopMetal1", "TopMetal2"]

# --- fill rules and keep-outs (um), one per line with the kit rule id ---------------
# KEEPOUT rows: (fill layer, drawn layer, distance, rule id): no fill within the
# distance of the layer, nor on it.
KEEPOUT = [
    # Activ:filler (5.6)
    ("Activ", "Activ",        0.42, "AFil.c1"),  # Activ:filler space to Activ
    ("Activ", "Activ.mask",   0.42, "AFil.c1"),  # (mask Activ counts as Activ)
    ("Activ", "Cont",         1.10, "AFil.c"),   # Activ:filler space to Cont, GatPoly
    ("Activ", "GatPoly",      1.10, "AFil.c"),
    ("Activ", "NWell",        1.00, "AFil.d"),   # Activ:filler space to NWell, nBuLay
    ("Activ", "nBuLay",       1.00, "AFil.d"),
    ("Activ", "TRANS",        1.00, "AFil.e"),   # Activ:filler space to TRANS
    ("Activ", "PWell.block",  1.50, "AFil.i"),   # Activ:filler space to edges of PWell:block (AFil.j moot: none inside)
    # GatPoly:filler (5.9)
    ("GatPoly", "Activ",      1.10, "GFil.d"),   # GatPoly:filler space to Activ, GatPoly, Cont, pSD, nSD:block, SalBlock
    ("GatPoly", "Activ.mask", 1.10, "GFil.d"),
    ("GatPoly", "GatPoly",    1.10, "GFil.d"),
    ("GatPoly", "Cont",       1.10, "GFil.d"),
    ("GatPoly", "pSD",        1.10, "GFil.d"),
    ("GatPoly", "nSD.block",  1.10, "GFil.d"),
    ("GatPoly", "SalBlock",   1.10, "GFil.d"),
    ("GatPoly", "NWell",      1.10, "GFil.e"),   # GatPoly:filler space to NWell, nBuLay
    ("GatPoly", "nBuLay",     1.10, "GFil.e"),
    ("GatPoly", "TRANS",      1.10, "GFil.f"),   # GatPoly:filler space to TRANS
]
for _m in METALS:  # Metal(n):filler (5.18)
    KEEPOUT += [
        (_m, _m,            0.42, "MFil.c"),     # Metal(n):filler space to Metal(n)
        (_m, _m + ".pin",   0.42, "MFil.c"),
        (_m, _m + ".slit",  0.42, "MFil.c"),     # no fill in slits
        (_m, "TRANS",       1.00, "MFil.d"),     # Metal(n):filler space to TRANS
    ]
for _t, _r in (("TopMetal1", "TM1Fil"), ("TopMetal2", "TM2Fil")):  # 5.23 / 5.26
    KEEPOUT += [
        (_t, _t,            3.00, _r + ".c"),    # TopMetal(n):filler space to TopMetal(n)
        (_t, _t + ".pin",   3.00, _r + ".c"),
        (_t, _t + ".slit",  3.00, _r + ".c"),
        (_t, "TRANS",       4.90, _r + ".d"),    # TopMetal(n):filler space to TRANS
    ]
# Every fill layer: no fill over resistor bodies (our analog choice, not a kit rule:
# the kit only keeps FEOL fill 1.1 from GatPoly), none in IND (rules 6.12: no
# filler generation inside IND), none over MIM.
RES_HALO = 2.00   # res_halo (project): fill space to rppd body (PolyRes, RES, EXTBlock);
                  # measured again on the tile by tile_result.py (check fill_res_space)
RES_BODY = ["PolyRes", "RES", "EXTBlock"]
for _f in ["Activ", "GatPoly"] + METALS + TOPMETALS:
    KEEPOUT += [(_f, b, RES_HALO, "res_halo") for b in RES_BODY]
    KEEPOUT += [(_f, "IND", 0.0, "6.12"), (_f, "MIM", 1.0, "mim_halo")]
# exclusion layers: (fill layer, exclusion layer)
EXCLUDE = [("Activ", "Activ.nofill"), ("GatPoly", "GatPoly.nofill")] + \
          [(m, m + ".nofill") for m in METALS + TOPMETALS] + \
          [(m, "NoMetFiller") for m in METALS + TOPMETALS]

# Filler width and space rules per fill layer: (min width, max width, min space, rule).
# The deck's max-width checks (MFil.a2, TMnFil.a1) flag any filler whose bounding
# box is wider than the limit, so every fill shape stays inside a max x max box.
FILLRULE = {
    "Activ":   (1.0, 5.0, 0.42, "AFil.a1/AFil.a/AFil.b"),
    "GatPoly": (0.7, 5.0, 0.80, "GFil.b/GFil.a/GFil.c"),
    **{m: (1.0, 5.0, 0.42, "MFil.a1/MFil.a2/MFil.b") for m in METALS},
    "TopMetal1": (5.0, 10.0, 3.0, "TM1Fil.a/TM1Fil.a1/TM1Fil.b"),
    "TopMetal2": (5.0, 10.0, 3.0, "TM2Fil.a/TM2Fil.a1/TM2Fil.b"),
}
ACT_POLY_GAP = 0.42   # project: GatPoly:filler space to Activ:filler (no kit rule; never overlap, so no GFil.j case)

# Fill patterns, placed in this order. Each: the boxes of one pattern cell per layer
# (um, cell origin at 0,0) and the step; a cell goes where all its layers may go.
#  feol:  Activ 4.2 square + two GatPoly bars 1.16 x 3.8 in the 2.0 um channels
#         around it, pitch 6.2: Activ 45.9 %, GatPoly 22.9 %; bars 0.42 from the
#         squares, 0.88 from each other (corner to corner).
#  act:   Activ squares alone where GatPoly fill may not go (e.g. 0.42..1.1 um from Activ).
#  act_small: 1.5 squares, pitch 2.5 (36 %), into the strips left along keep-outs.
#  poly:  GatPoly bars alone (1.16 x 3.8, pitch 1.96 x 4.6) where Activ fill may not go.
#  metal: 4.0 squares, pitch 5.6 (51.0 %).
#  top:   8.0 squares, pitch 12 (44.4 %).
# KLayout's fill_region chooses the origin per polygon of the allowed region.
PATTERNS = [
    ("feol", {"Activ": [(0, 0, 4.2, 4.2)],
              "GatPoly": [(4.62, 0.2, 5.78, 4.0), (0.2, 4.62, 4.0, 5.78)]}, (6.2, 6.2)),
    ("act", {"Activ": [(0, 0, 4.2, 4.2)]}, (6.2, 6.2)),
    ("act_small", {"Activ": [(0, 0, 1.5, 1.5)]}, (2.5, 2.5)),
    ("poly", {"GatPoly": [(0, 0, 1.16, 3.8)]}, (1.96, 4.6)),
] + [(m.lower(), {m: [(0, 0, 4.0, 4.0)]}, (5.6, 5.6)) for m in METALS] \
  + [(t.lower(), {t: [(0, 0, 8.0, 8.0)]}, (12.0, 12.0)) for t in TOPMETALS]
GRID = 0.005         # manufacturing grid (OffGrid rules apply to filler layers too)
GRID_SLACK = 0.01     # extra space between fill passes for the rounding onto the grid
PASSES = 3            # fill passes per pattern (the later ones fill leftovers at keep-out edges)

# Density windows of density.drc: (min, max) in %, kit rule ids
DENSITY = {
    "Activ":     (35.0, 55.0, "AFil.g/AFil.g1"),
    "GatPoly":   (15.0, None, "GFil.g"),
    "Metal1":    (35.0, 60.0, "M1.j/M1.k"),
    "Metal2":    (35.0, 60.0, "Mn.j/Mn.k"),
    "Metal3":    (35.0, 60.0, "Mn.j/Mn.k"),
    "Metal4":    (35.0, 60.0, "Mn.j/Mn.k"),
    "Metal5":    (35.0, 60.0, "Mn.j/Mn.k"),
    "TopMetal1": (25.0, 70.0, "TM1.c/TM1.d"),
    "TopMetal2": (25.0, 70.0, "TM2.c/TM2.d"),
}
LOCAL = {"Activ": (25.0, 65.0, "AFil.g2/g3"), **{m: (25.0, 75.0, "MFil.h/k") for m in METALS}}
LOCAL_WINDOW, LOCAL_STEP = 800.0, 400.0   # AFil.g_w / MFil.h_w, half-window step
GUARD = 2.0                     # percentage points kept from each global limit when sizing the margin
MARGINS = [5.0 * i for i in range(2, 41)]   # 10 .. 200 um
BOUNDARY_GRID = 0.01


def um(x, dbu):
    return int(round(x / dbu))


def region(layout, cell, key):
    li = layout.find_layer(*L[key])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def check_patterns():
    """Fail early if a pattern edit breaks a filler rule: a 3 x 3 array of each
    pattern cell is checked for width, bounding-box size, space, Activ-GatPoly gap."""
    dbu = 0.001
    for name, shapes, step in PATTERNS:
        regs = {}
        for lay, boxes in shapes.items():
            r = db.Region()
            for i in range(3):
                for j in range(3):
                    for x0, y0, x1, y1 in boxes:
                        dx, dy = i * step[0], j * step[1]
                        r.insert(db.DBox(x0 + dx, y0 + dy, x1 + dx, y1 + dy).to_itype(dbu))
            wmin, wmax, space, rule = FILLRULE[lay]
            for x0, y0, x1, y1 in boxes:
                if min(x1 - x0, y1 - y0) < wmin - 1e-9 or max(x1 - x0, y1 - y0) > wmax + 1e-9:
                    sys.exit(f"fill: pattern {name}: {lay} box {x1-x0:g} x {y1-y0:g} breaks {rule}")
            if r.merged().count() != r.count() or r.space_check(um(space, dbu)).count():
                sys.exit(f"fill: pattern {name}: {lay} shapes closer than {space} ({rule})")
            regs[lay] = r
        if "Activ" in regs and "GatPoly" in regs and \
                regs["Activ"].separation_check(regs["GatPoly"], um(ACT_POLY_GAP, dbu)).count() + \
                (regs["Activ"] & regs["GatPoly"]).count():
            sys.exit(f"fill: pattern {name}: GatPoly closer than {ACT_POLY_GAP} to Activ")


def allowed_regions(layout, top, boundary, knobs):
    """Per fill layer: the region where fill may go (dbu Region)."""
    dbu = layout.dbu
    cache = {}

    def get(key):
        if key not in cache:
            cache[key] = region(layout, top, key)
        return cache[key]

    out = {}
    for f, (_, _, space, _) in FILLRULE.items():
        inset = um(space / 2.0, dbu) + 1
        allowed = boundary.sized(-inset)
        block = db.Region()
        for fl, drawn, dist, rule in KEEPOUT:
            if fl != f:
                continue
            d = knobs.get(rule, dist)
            r = get(drawn)
            if r.is_empty():
                continue
            # square sizing (mode 2 keeps 90 degree corners): at least the euclidian
            # distance; the shape's own area is blocked with it (no fill inside NWell,
            # nBuLay, PWell:block, TRANS, IND, MIM, resistor bodies: stricter than the
            # kit, which allows Activ/GatPoly fill deep inside NWell)
            grown = r.sized(um(d, dbu)) if d > 0 else r.dup()
            block += grown
        for fl, ex in EXCLUDE:
            if fl == f:
                block += get(ex)
        out[f] = allowed - block.merged()
    return out


def place(layout, fill_top, name, shapes, step, allowed, margin):
    """fill_region passes of one pattern cell over 'allowed' (a Region); the
    pattern cell's footprint (bbox of its boxes) must lie inside. Returns
    {layer: Region of the placed shapes}."""
    dbu = layout.dbu
    fc = layout.create_cell(f"{fill_top.name}_{name}")
    fp = db.Box()
    for lay, boxes in shapes.items():
        for x0, y0, x1, y1 in boxes:
            b = db.DBox(x0, y0, x1, y1).to_itype(dbu)
            fc.shapes(layout.layer(*L[lay + ".filler"])).insert(b)
            fp += b
    # KLayout puts the cells on the database unit (1 nm): shrink the region by one
    # grid step and round every placement onto the 5 nm grid afterwards (moves
    # <= 2.5 nm per axis, inside the step; the pass margin carries GRID_SLACK too)
    grid = um(GRID, dbu)
    todo = allowed.sized(-grid)
    margin += GRID_SLACK
    for _ in range(PASSES):
        if todo.is_empty():
            break
        rest = db.Region()
        # origin None: KLayout picks the pattern origin per polygon (most cells);
        # the next pass fills what is left, 'margin' away from the cells placed
        fill_top.fill_region(todo, fc.cell_index(), fp, db.Vector(um(step[0], dbu), 0),
                             db.Vector(0, um(step[1], dbu)), None, rest,
                             db.Vector(um(margin, dbu), um(margin, dbu)), None)
        if rest.area() == todo.area():
            break
        todo = rest
    insts = [i for i in fill_top.each_inst() if i.cell_index == fc.cell_index()]
    for inst in insts:
        ca = inst.cell_inst
        d = ca.trans.disp
        ca.trans = db.Trans(ca.trans.rot, ca.trans.is_mirror(),
                            db.Vector(round(d.x / grid) * grid, round(d.y / grid) * grid))
        inst.cell_inst = ca
    # Passes after the first, and separate polygons of one pass, are filled
    # each from an origin of their own: two placements across a thin cut of the
    # region can end closer than the filler space (measured on adder_top: two
    # Metal2 fillers 0.395 apart, M2Fil.b). Such a conflict drops the smaller
    # of the instance arrays involved.
    def placed_shapes():
        out = {}
        for lay in shapes:
            r = db.Region()
            it = fill_top.begin_shapes_rec(layout.layer(*L[lay + ".filler"]))
            while not it.at_end():
                if it.cell_index() == fc.cell_index():
                    r.insert(it.shape().polygon.transformed(it.trans()))
                it.next()
            out[lay] = r
        return out
    checks = [(lay, lay, FILLRULE[lay][2]) for lay in shapes]
    if "Activ" in shapes and "GatPoly" in shapes:
        checks.append(("Activ", "GatPoly", ACT_POLY_GAP))
    for _ in range(1000):
        out = placed_shapes()
        marks = []
        for a, b, space in checks:
            ep = out[a].space_check(um(space, dbu)) if a == b else \
                out[a].separation_check(out[b], um(space, dbu))
            marks += [e.bbox().enlarged(2, 2) for e in ep.each()]
        if not marks:
            return out
        insts = [i for i in fill_top.each_inst() if i.cell_index == fc.cell_index()]
        m = marks[0]
        hit = [i for i in insts if i.bbox().touches(m)]
        if len(hit) < 2:
            sys.exit(f"fill: pattern {name}: filler space conflict at {m.to_dtype(dbu)} not between two arrays")
        hit.sort(key=lambda i: i.cell_inst.size())
        hit[0].delete()
    sys.exit(f"fill: pattern {name}: filler space conflicts did not settle")


def make_fill(layout, top, boundary, knobs):
    dbu = layout.dbu
    allowed = allowed_regions(layout, top, boundary, knobs)
    fill_top = layout.create_cell(top.name + "_fill")
    placed = {f: db.Region() for f in FILLRULE}
    g = lambda d: um(d, dbu)
    for name, shapes, step in PATTERNS:
        reg = None
        for lay in shapes:
            r = allowed[lay] - placed[lay].sized(g(FILLRULE[lay][2]))
            if lay == "Activ":
                r -= placed["GatPoly"].sized(g(ACT_POLY_GAP))
            if lay == "GatPoly":
                r -= placed["Activ"].sized(g(ACT_POLY_GAP))
            reg = r if reg is None else reg & r
        margin = max(FILLRULE[lay][2] for lay in shapes)
        if "Activ" in shapes or "GatPoly" in shapes:
            margin = max(margin, ACT_POLY_GAP)
        got = place(layout, fill_top, name, shapes, step, reg, margin)
        for lay, r in got.items():
            placed[lay] += r
    return fill_top


def densities(layout, top, boundary):
    """Global densities (%) as the kit's density.drc computes them."""
    area = boundary.area()
    out = {}
    for f in DENSITY:
        r = region(layout, top, f) + region(layout, top, f + ".filler")
        if f == "Activ":
            r += region(layout, top, "Activ.mask")
        if f in METALS or f in TOPMETALS:
            r = r.merged() - region(layout, top, f + ".slit")
        out[f] = 100.0 * r.merged().area() / area
    return out


def local_worst(layout, top, boundary):
    """Worst 800x800 window (step 400) densities, windows clipped to the boundary."""
    dbu = layout.dbu
    bb = boundary.bbox()
    win, stp = um(LOCAL_WINDOW, dbu), um(LOCAL_STEP, dbu)
    res = {}
    for f in LOCAL:
        r = region(layout, top, f) + region(layout, top, f + ".filler")
        if f == "Activ":
            r += region(layout, top, "Activ.mask")
        else:
            r = r.merged() - region(layout, top, f + ".slit")
        r = r.merged()
        lo, hi = 101.0, -1.0
        xs = list(range(bb.left, max(bb.left, bb.right - win) + 1, stp)) or [bb.left]
        ys = list(range(bb.bottom, max(bb.bottom, bb.top - win) + 1, stp)) or [bb.bottom]
        xs.append(max(bb.left, bb.right - win))
        ys.append(max(bb.bottom, bb.top - win))
        for x in xs:
            for y in ys:
                w = boundary & db.Region(db.Box(x, y, x + win, y + win))
                a = w.area()
                if a == 0:
                    continue
                d = 100.0 * (r & w).area() / a
                lo, hi = min(lo, d), max(hi, d)
        res[f] = (lo, hi)
    return res


def inside_windows(dens, guard):
    for f, (lo, hi, _) in DENSITY.items():
        if dens[f] < lo + guard or (hi is not None and dens[f] > hi - guard):
            return False
    return True


def build(src_path, cellname, margin, knobs, nofill):
    layout = db.Layout()
    layout.read(src_path)
    top = layout.cell(cellname)
    if top is None:
        sys.exit(f"fill: no cell {cellname} in {src_path}")
    dbu = layout.dbu
    for f in FILLRULE:
        if not region(layout, top, f + ".filler").is_empty():
            sys.exit(f"fill: {cellname} already holds {f}:filler shapes; fill once, on the unfilled block")
    prb = region(layout, top, "prBoundary")
    if not prb.is_empty():
        boundary, margin = prb, None
    else:
        bb = top.dbbox()
        g = BOUNDARY_GRID
        box = db.DBox(math.floor((bb.left - margin) / g) * g, math.floor((bb.bottom - margin) / g) * g,
                      math.ceil((bb.right + margin) / g) * g, math.ceil((bb.top + margin) / g) * g)
        boundary = db.Region(box.to_itype(dbu))
        top.shapes(layout.layer(*L["prBoundary"])).insert(box)
    if not nofill:
        fill_top = make_fill(layout, top, boundary, knobs)
        top.insert(db.CellInstArray(fill_top.cell_index(), db.Trans()))
    return layout, top, boundary, margin


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds_in")
    ap.add_argument("cell")
    ap.add_argument("gds_out")
    ap.add_argument("report")
    ap.add_argument("--margin", default="auto")
    ap.add_argument("--keepout", action="append", default=[], help="RULE=UM (test knob)")
    ap.add_argument("--nofill", action="store_true", help="boundary only (test knob)")
    a = ap.parse_args()
    check_patterns()
    knobs = {}
    for k in a.keepout:
        rule, v = k.split("=")
        if rule not in {r for _, _, _, r in KEEPOUT}:
            sys.exit(f"fill: --keepout names no rule of the keep-out table: {rule}")
        knobs[rule] = float(v)
    if a.margin == "auto":
        tries = MARGINS
    else:
        tries = [float(a.margin)]
    for i, m in enumerate(tries):
        layout, top, boundary, used = build(a.gds_in, a.cell, m, knobs, a.nofill)
        dens = densities(layout, top, boundary)
        if used is None or a.nofill or inside_windows(dens, GUARD) or i == len(tries) - 1:
            break
    ok = inside_windows(dens, 0.0)
    loc = local_worst(layout, top, boundary)
    layout.write(a.gds_out)
    bb = boundary.bbox().to_dtype(layout.dbu)
    with open(a.report, "w") as f:
        f.write("item\tvalue\tdetail\n")
        f.write(f"boundary\t{bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f}\t"
                f"{'prBoundary of the design' if used is None else 'bbox + margin'}\n")
        f.write(f"margin\t{'-' if used is None else used}\tum\n")
        for k, v in dens.items():
            lo, hi, rule = DENSITY[k]
            f.write(f"density_{k.lower()}\t{v:.3f}\t{rule} [{lo}, {hi if hi is not None else '-'}]\n")
        for k, (lo, hi) in loc.items():
            f.write(f"local_{k.lower()}\t{lo:.3f} {hi:.3f}\t{LOCAL[k][2]} worst 800x800 windows\n")
    what = "no fill (test knob)" if a.nofill else "filled"
    print(f"fill: {a.cell} {what}, boundary {bb.width():.2f} x {bb.height():.2f} um"
          f"{'' if used is None else f' (margin {used} um)'}; densities "
          + ", ".join(f"{k} {v:.1f}%" for k, v in dens.items())
          + ("" if ok else "  [outside a kit window]"))


if __name__ == "__main__":
    main()
