# merge_rows.py -- KLayout (klayout -b -r) script used by tests/test_layout.sh:
# plain GDS placement of batik cells as a router's GDS merge would do it (no
# Magic interaction shapes): for every cell, rows "tap | cell | cell | tap |
# cell | next-cell | tap", once upright and once mirrored about the shared
# VGND rail.  Inputs (-rd): kit=hd GDS, tap=tap cell name, cells="a.gds b.gds",
# out=output GDS (top cell "plain_rows").
import pya
ly = pya.Layout(); ly.dbu = 0.001
ly.read(kit)
names = []
for g in cells.split():
    before = set(c.name for c in ly.each_cell())
    ly.read(g)
    new = [c.name for c in ly.each_cell() if c.name not in before and c.name.startswith("batik__")]
    names += new
top = ly.create_cell("plain_rows")
tapc = ly.cell(tap)
H = 2.72
y = 0.0
for i, n in enumerate(names):
    c = ly.cell(n); w = c.bbox().width() / 1000.0
    nxt = ly.cell(names[(i + 1) % len(names)]); wn = nxt.bbox().width() / 1000.0
    for mirror in (False, True):
        x = 0.0
        seq = [(tapc, 0.46), (c, w), (c, w), (tapc, 0.46), (c, w), (nxt, wn), (tapc, 0.46)]
        for (cc, cw) in seq:
            t = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
            top.insert(pya.DCellInstArray(cc.cell_index(), t))
            x += cw
    y += 4 * H
ly.write(out)
