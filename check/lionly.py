# check/lionly.py -- a cell routed on li1 alone (issue 17): its only met1 is
# the two power rails.
#
#   klayout -b -r check/lionly.py -rd gds=FILE.gds -rd cell=batik__inv_1 -rd height=2.72 -rd rail=0.48
#   $PYTHON_EXE check/lionly.py FILE.gds batik__inv_1 2.72 0.48     (any Python with klayout.db)
#
# HEIGHT and RAIL (um) are template `height` and `rail met1_width`.  A rail
# is the full-width band of half-height RAIL/2 around y=0 and y=HEIGHT; the
# width is the cell's areaid.standardc (81/4) box.  Faults: every met1 shape
# (68/20 drawing, 68/16 pin) and every mcon (67/44) not inside one rail band,
# a rail band not fully covered by met1 (so that an empty cell cannot pass),
# no cell CELL or no 81/4 box.  Shapes of subcells count (flattened).
# Prints one "FAULT ..." line per fault, coordinates in um, and exits 1; else
# "ok lionly CELL: N met1, N mcon in the rails" and exits 0.
import sys
import klayout.db as db

try:
    gds, cell, height, rail  # set by klayout -rd
except NameError:
    if len(sys.argv) != 5:
        sys.stderr.write("usage: lionly.py FILE.gds CELL HEIGHT RAIL\n")
        sys.exit(2)
    gds, cell, height, rail = sys.argv[1:5]

faults = []
lay = db.Layout()
lay.read(gds)
dbu = lay.dbu
top = lay.cell(cell)


def um(box):
    return "(%.3f,%.3f)-(%.3f,%.3f)" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def shapes(layer, dt):
    li = lay.find_layer(layer, dt)
    if li is None:
        return []
    out = []
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_box() or s.is_polygon() or s.is_path():
            out.append(s.polygon.transformed(it.trans()))
        it.next()
    return out


if top is None:
    faults.append("no cell %s in %s" % (cell, gds))
else:
    area = shapes(81, 4)
    if not area:
        faults.append("%s: no areaid.standardc (81/4) box" % cell)
    else:
        x0 = min(p.bbox().left for p in area)
        x1 = max(p.bbox().right for p in area)
        h = int(round(float(height) / dbu))
        r2 = int(round(float(rail) / 2 / dbu))
        bands = {"VGND": db.Box(x0, -r2, x1, r2), "VPWR": db.Box(x0, h - r2, x1, h + r2)}
        allband = db.Region()
        for b in bands.values():
            allband.insert(b)
        count = {}
        for what, layer, dt in (("met1", 68, 20), ("met1 pin", 68, 16), ("mcon", 67, 44)):
            ps = shapes(layer, dt)
            count[what] = len(ps)
            for p in ps:
                if not (db.Region(p) - allband).is_empty():
                    faults.append("%s: %s %d/%d %s outside the rails" % (cell, what, layer, dt, um(p.bbox())))
        m1 = db.Region()
        for p in shapes(68, 20):
            m1.insert(p)
        for name, b in bands.items():
            if not (db.Region(b) - m1).is_empty():
                faults.append("%s: rail %s %s not covered by met1" % (cell, name, um(b)))

for f in faults:
    print("FAULT " + f)
if faults:
    sys.exit(1)
print("ok lionly %s: %d met1, %d mcon in the rails" % (cell, count["met1"], count["mcon"]))
