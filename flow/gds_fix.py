"""Add the rppd implant layers that Magic's GDS output leaves out.

Magic (kit 0.3.0 cifout) writes PolyRes (128/0), SalBlock and pSD for an rppd
body but no EXTBlock (111/0); without it KLayout LVS drops the resistor and
without pSD the DRC deck runs none of the Rppd.* rules (KIT-NOTES hazard 1).
In every cell holding PolyRes, the GatPoly shapes touching it (body and heads)
are grown by Rppd.d / Rppd.b (0.18 um) and OR-ed into EXTBlock and pSD.
Cells without PolyRes are left alone.

Isolated p-wells (optional third argument, CELL.isolbox written by the draw
step from the contract: lines 'CELL OX0 OY0 OX1 OY1 ...'): the kit's LVS
extracts its 'isolbox' device (p-well / nBuLay / substrate junctions, with
area and perimeter) only where the recognition layer Recog.diode (99/31)
covers the nBuLay and a TEXT (63/0) label 'isolbox' sits on it (kit
diode_derivations.lvs: the device is the whole nBuLay touched by the box).
Magic has no layer that writes 99/31 here, so a small box at the outer corner
of the n-well ring and the label are added in the well's cell.
Usage: python gds_fix.py in.gds out.gds [CELL.isolbox]
"""
import sys
import klayout.db as db

POLYRES, GATPOLY, EXTBLOCK, PSD = (128, 0), (5, 0), (111, 0), (14, 0)
RECOG_DIODE, TEXT = (99, 31), (63, 0)
RECOG_UM = 0.30    # recognition box in the ring's outer n-well margin (NW.e1 0.62 wide)
ENC_UM = 0.18      # Rppd.b (pSD) and Rppd.d (EXTBlock) enclosure of GatPoly
MERGE_UM = 0.155   # close gaps below EXTB.b (0.31) between neighbouring segments


def add_isolbox(ly, path):
    li = ly.layer(*RECOG_DIODE)
    lt = ly.layer(*TEXT)
    n = 0
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            cell = ly.cell(w[0])
            if cell is None:
                sys.exit(f"gds_fix: isolbox cell {w[0]} not in the layout")
            x0, y0, x1, y1 = (int(round(float(v) / ly.dbu)) for v in w[1:5])
            # a small box in the n-well ring's outer margin (no Activ under it:
            # Recog.diode over a device turns it into an antenna diode, and over
            # the ring's tap it would take that part out of the well tie); the
            # device's area is the whole nBuLay it touches
            m = int(round(RECOG_UM / ly.dbu))
            cell.shapes(li).insert(db.Box(x0, y0, x0 + m, y0 + m))
            cell.shapes(lt).insert(db.Text("isolbox", db.Trans(x0 + m // 2, y0 + m // 2)))
            n += 1
    return n


def fix(path_in, path_out, isol=None):
    ly = db.Layout()
    ly.read(path_in)
    if isol:
        print(f"gds_fix: {add_isolbox(ly, isol)} isolbox recognition box(es) added")
    li = {k: ly.layer(*k) for k in (POLYRES, GATPOLY, EXTBLOCK, PSD)}
    enc = int(round(ENC_UM / ly.dbu))
    mrg = int(round(MERGE_UM / ly.dbu))
    fixed = 0
    for cell in ly.each_cell():
        res = db.Region(cell.shapes(li[POLYRES]))
        if res.is_empty():
            continue
        poly = db.Region(cell.shapes(li[GATPOLY])) + res
        body = poly.merged().interacting(res)
        cover = body.sized(enc).sized(mrg).sized(-mrg)
        for key in (EXTBLOCK, PSD):
            have = db.Region(cell.shapes(li[key]))
            add = cover - have
            if not add.is_empty():
                cell.shapes(li[key]).insert(add)
        fixed += 1
    ly.write(path_out)
    return fixed


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    n = fix(*sys.argv[1:])
    print(f"gds_fix: rppd layers added in {n} cell(s)")
