"""Layout structure check: guard rings and dummies.

KLayout DRC does not require guard rings or dummies, so this check looks for
them in the GDS itself (flattened):
  ring p: every NMOS gate (Activ & GatPoly outside NWell) lies in the hole of a
          closed p+ tap ring (Activ & pSD outside NWell) carrying at least one
          contact per side (4 or more Cont).
          Every rppd body (PolyRes) must lie in such a hole as well
          (row res_outside_ring_p, written when the cell holds PolyRes; the
          gate row is then written only if the cell also holds NMOS gates).
  ring n: every PMOS gate (inside NWell) lies in the hole of a closed n+ tap
          ring (Activ & NWell without pSD) with 4 or more Cont.
  dummy mos X0 Y0 X1 Y1: a dummy transistor sits in that box (um, top-cell
          coordinates): GatPoly over Activ covers at least 90 % of the box.
  dummy res X0 Y0 X1 Y1: a dummy resistor segment: PolyRes covers at least
          90 % of the box.
Usage: python structure_check.py CELL.gds TOPCELL CELL.structure BLOCK OUT.tsv
CELL.structure holds lines 'ring p', 'ring n' and 'dummy ...' written by the
draw step from the generator's contract. One result row per expectation, and
one row 'area' (mm2, the top cell's bounding box) for every cell.
"""
import sys
import klayout.db as db

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
     "nwell": (31, 0), "metal1": (8, 0), "polyres": (128, 0)}


def region(ly, top, key):
    li = ly.find_layer(*L[key])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def ring_check(r, kind):
    gate_all = r["activ"] & r["gatpoly"]
    if kind == "p":
        gates = gate_all - r["nwell"]
        tap = (r["activ"] & r["psd"]) - r["nwell"] - r["gatpoly"]
    else:
        gates = gate_all & r["nwell"]
        tap = (r["activ"] & r["nwell"]) - r["psd"] - r["gatpoly"]
    holes = db.Region()
    for poly in tap.merged().each():
        if poly.holes() == 0:
            continue
        ring = db.Region(poly)
        ncont = (r["cont"] & ring).count()
        covered = (ring - r["metal1"]).is_empty()
        if ncont < 4 or not covered:
            continue
        holes += db.Region(db.Polygon(list(poly.each_point_hull()))) - ring
    outside = gates.merged().not_inside(holes.merged()) if not holes.is_empty() else gates.merged()
    if kind == "p":
        # rppd bodies (PolyRes) lie on the p-substrate too: a p ring must hold them
        res = r["polyres"].merged()
        res_out = res.not_inside(holes.merged()) if not holes.is_empty() else res
        return gates.merged().count(), outside.count(), res.count(), res_out.count()
    return gates.merged().count(), outside.count(), 0, 0


def main(gds, topname, expect, block, out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(topname)
    if top is None:
        sys.exit(f"structure_check: no cell {topname} in {gds}")
    r = {k: region(ly, top, k) for k in L}
    rows = []
    dummies = {"mos": [0, 0], "res": [0, 0]}   # expected, missing
    gate = r["activ"] & r["gatpoly"]
    # the contract lists one 'ring' line per ring drawn; the check is over the
    # whole cell, once per kind (measured: once per line took 132 s on the adder)
    done = set()
    with open(expect) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "ring":
                if words[1] in done:
                    continue
                done.add(words[1])
                n, outside, nres, res_out = ring_check(r, words[1])
                kind = "nmos" if words[1] == "p" else "pmos"
                if n > 0 or nres == 0:
                    rows.append((f"gates_outside_ring_{words[1]}", outside, "count",
                                 f"{kind}_gates={n}"))
                    if n == 0:
                        rows[-1] = (rows[-1][0], "no_gates", "-", f"no {kind} gate to guard")
                if nres > 0:
                    rows.append((f"res_outside_ring_{words[1]}", res_out, "count",
                                 f"rppd_bodies={nres}"))
            elif words[0] == "dummy" and words[1] in dummies:
                x0, y0, x1, y1 = (float(w) for w in words[2:6])
                box = db.Region(db.Box(int(round(x0 / ly.dbu)), int(round(y0 / ly.dbu)),
                                       int(round(x1 / ly.dbu)), int(round(y1 / ly.dbu))))
                have = (gate if words[1] == "mos" else r["polyres"]) & box
                dummies[words[1]][0] += 1
                if have.area() < 0.9 * box.area():
                    dummies[words[1]][1] += 1
            else:
                sys.exit(f"structure_check: unknown expectation '{line.strip()}' in {expect}")
    for kind, (n, missing) in dummies.items():
        if n:
            rows.append((f"dummies_missing_{kind}", missing, "count", f"expected={n}"))
    # the cell's area: its bounding box (every layer, as drawn; the finished
    # tile's fill margin is not part of it)
    b = top.dbbox()
    rows.append(("area", f"{b.width() * b.height() / 1e6:.5f}", "mm2",
                 f"bounding box {b.width():.2f} x {b.height():.2f} um"))
    with open(out, "w") as f:
        f.write("block\tview\tcheck\tcorner\tmeasured\tunit\tdetail\n")
        for check, val, unit, detail in rows:
            f.write(f"{block}\tlayout\t{check}\t-\t{val}\t{unit}\t{detail}\n")
    for row in rows:
        print(f"structure_check: {block}: {row[0]} = {row[1]} ({row[3]})")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])
