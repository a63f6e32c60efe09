# check/notkit.py -- no batik cell equals a sky130_fd_sc_hd cell.
#
#   klayout -b -r check/notkit.py -rd cells="a.gds b.gds ..." [-rd kit=KIT.gds]
#
# For each top cell of each given GDS, and for every sky130_fd_sc_hd cell of
# the same width, XORs diffusion (65/20), poly (66/20), li1 (67/20) and met1
# (68/20), with the batik cell both as drawn and mirrored about its vertical
# centre line (a mirrored copy is still a copy). A pair whose four XORs are
# all empty means the cell is a kit cell: the check fails.
# Width of a cell: its areaid.standardc (81/4) box, else prBoundary (235/4),
# else the met1 (rail) extent.
# Prints "NOTKIT NAME ok W=<um> kit_cells=<n compared>" or
# "NOTKIT NAME EQUALS <kit cell> <orientation>", then "NOTKITDONE <n cells>".
# Exit code 0 = no cell equals a kit cell, 1 = some cell does, 2 = tool/input error.
import os
import sys
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]


def fail(msg, code=2):
    print("NOTKITERROR " + msg)
    sys.stdout.flush()
    os._exit(code)


def width(ly, cell):
    for ld in [(81, 4), (235, 4), (68, 20)]:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        b = cell.bbox_per_layer(li)
        if not b.empty():
            return b.left, b.right
    return None


def regions(ly, cell, x0, x1, mirror):
    out = []
    for ld in LAYERS:
        li = ly.find_layer(*ld)
        r = pya.Region()
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li))
        r.merge()
        # to 1 nm units, x from 0 (mirrored: x -> x1 - x)
        if mirror:
            r.transform(pya.Trans(pya.Trans.M90))   # x -> -x
            r.move(x1, 0)
        else:
            r.move(-x0, 0)
        r.transform(pya.ICplxTrans(ly.dbu / 0.001))
        out.append(r)
    return out


def load(path):
    ly = pya.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    return ly


def main():
    cells = globals().get("cells", "") or os.environ.get("BATIK_NOTKIT_CELLS", "")
    kit = globals().get("kit", "") or os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not cells.split():
        fail("no cells given (-rd cells=\"a.gds ...\")")
    kly = load(kit)
    kitcells = {}
    for c in kly.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        w = width(kly, c)
        if w is None:
            continue
        kitcells.setdefault(w[1] - w[0], []).append((c, w))
    bad = 0
    n = 0
    for path in cells.split():
        ly = load(path)
        for top in ly.top_cells():
            w = width(ly, top)
            if w is None:
                fail("%s: cell %s has no width (no 81/4, 235/4 or met1)" % (path, top.name))
            mine = {m: regions(ly, top, w[0], w[1], m) for m in (False, True)}
            same = kitcells.get(w[1] - w[0], [])
            hit = None
            for kc, kw in sorted(same, key=lambda p: p[0].name):
                kr = regions(kly, kc, kw[0], kw[1], False)
                for m in (False, True):
                    if all((a ^ b).is_empty() for a, b in zip(mine[m], kr)):
                        hit = (kc.name, "mirrored" if m else "as-drawn")
                        break
                if hit:
                    break
            n += 1
            if hit:
                bad += 1
                print("NOTKIT %s EQUALS %s %s" % (top.name, hit[0], hit[1]))
            else:
                print("NOTKIT %s ok W=%.3f kit_cells=%d" % (top.name, (w[1] - w[0]) * 0.001, len(same)))
    print("NOTKITDONE %d" % n)
    sys.stdout.flush()
    os._exit(1 if bad else 0)


main()
