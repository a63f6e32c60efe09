# tests/cases/lionly/plant.py -- planted copies of a li1-only cell's GDS for
# tests/test_lionly.sh (check/lionly.py must fail on each, but on "ok_edge"):
#
#   klayout -b -r tests/cases/lionly/plant.py -rd src=IN.gds -rd dst=OUT.gds -rd cell=batik__xor2_1 \
#           -rd how=KIND -rd height=2.72 -rd rail=0.48 -rd grid=0.005 -rd mcon=0.17
#
# KIND  m1_mid     one met1 (68/20) rectangle in the middle of the cell
#       m1_edge    one met1 rectangle on the VGND rail reaching one grid step
#                  above the rail band (just past the limit)
#       mcon_mid   one mcon (67/44) in the middle of the cell
#       mcon_edge  one mcon under the VPWR rail reaching one grid step below
#                  the rail band (just past the limit)
#       no_rail    the VGND rail's met1 removed
#       ok_edge    one met1 rectangle on the VGND rail ending exactly at the
#                  band's edge (inside: must still pass)
# Numbers (um) come from the test, which reads them from batik/template.tcl.
import klayout.db as db

lay = db.Layout()
lay.read(src)
top = lay.cell(cell)
d = lay.dbu
H = int(round(float(height) / d))
r2 = int(round(float(rail) / 2 / d))
g = int(round(float(grid) / d))
cut = int(round(float(mcon) / d))     # an mcon cut (template rules mcon)
area = lay.layer(81, 4)
b = top.bbox_per_layer(area)
xc = (b.left + b.right) // 2 // g * g
m1 = lay.layer(68, 20)
mc = lay.layer(67, 44)
w = 2 * cut                           # a planted met1 rectangle's width
if how == "m1_mid":
    top.shapes(m1).insert(db.Box(xc - w // 2, H // 2 - w, xc + w // 2, H // 2 + w))
elif how == "m1_edge":
    top.shapes(m1).insert(db.Box(xc - w // 2, 0, xc + w // 2, r2 + g))
elif how == "ok_edge":
    top.shapes(m1).insert(db.Box(xc - w // 2, 0, xc + w // 2, r2))
elif how == "mcon_mid":
    top.shapes(mc).insert(db.Box(xc - cut // 2, H // 2 - cut // 2, xc + cut // 2, H // 2 + cut // 2))
elif how == "mcon_edge":
    top.shapes(mc).insert(db.Box(xc - cut // 2, H - r2 - g, xc + cut // 2, H - r2 - g + cut))
elif how == "no_rail":
    band = db.Box(b.left, -r2, b.right, r2)
    gone = [s for s in top.shapes(m1).each() if s.bbox().overlaps(band)]
    if not gone:
        raise SystemExit("plant.py: no VGND rail shape in " + src)
    for s in gone:
        top.shapes(m1).erase(s)
else:
    raise SystemExit("plant.py: unknown how=" + how)
lay.write(dst)
