# check/gds_lib.py -- the merged library GDS (make gds) against the LEF and
# the cells' own GDS:
#
#   klayout -b -r check/gds_lib.py -rd gds=build/gds/batik.gds -rd lef=build/lef/batik.lef \
#           -rd cells="build/cells/a/batik__a.gds ..."
#
# Faults: a LEF MACRO with no cell of its name in the GDS, a GDS cell that
# is no MACRO, a cell whose shapes differ (XOR per layer, texts compared as
# sets) from its own GDS, a cell whose boundary box differs from the LEF
# SIZE. Prints "ok gds_lib N cells" or one "FAULT ..." per fault; exit 1 on any.
import re
import sys
import klayout.db as db

faults = []
lib = db.Layout()
lib.read(gds)
names = {c.name for c in lib.each_cell()}

sizes = {}
cur = None
for line in open(lef):
    m = re.match(r"^MACRO\s+(\S+)", line)
    if m:
        cur = m.group(1)
        continue
    m = re.match(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", line)
    if m and cur:
        sizes[cur] = (float(m.group(1)), float(m.group(2)))
        cur = None

for n in sorted(set(sizes) - names):
    faults.append("LEF MACRO %s has no GDS cell" % n)
for n in sorted(names - set(sizes)):
    faults.append("GDS cell %s is no LEF MACRO" % n)


def texts(cell, li):
    return sorted((t.string, t.x, t.y) for t in
                  (s.text for s in cell.shapes(li).each(db.Shapes.STexts)))


for f in cells.split():
    own = db.Layout()
    own.read(f)
    top = own.top_cell()
    n = top.name
    if n not in names:
        continue  # reported above when it is a MACRO
    mc = lib.cell(n)
    layers = {}
    for lay in (lib, own):
        for li in lay.layer_indexes():
            info = lay.get_info(li)
            layers[(info.layer, info.datatype)] = 1
    for (l, d) in sorted(layers):
        ra = db.Region(mc.begin_shapes_rec(lib.layer(l, d)))
        rb = db.Region(top.begin_shapes_rec(own.layer(l, d)))
        x = ra ^ rb
        if not x.is_empty():
            faults.append("%s: layer %d/%d differs from %s (%.4f um2)" % (n, l, d, f, x.area() * lib.dbu ** 2))
        if texts(mc, lib.layer(l, d)) != texts(top, own.layer(l, d)):
            faults.append("%s: labels on %d/%d differ from %s" % (n, l, d, f))
    if n in sizes:
        # the cell's extent on areaid.standardc (81/4), its placement box
        b = db.Region(mc.begin_shapes_rec(lib.layer(81, 4))).bbox()
        w, h = b.width() * lib.dbu, b.height() * lib.dbu
        if abs(w - sizes[n][0]) > 1e-6 or abs(h - sizes[n][1]) > 1e-6:
            faults.append("%s: areaid.standardc box %.3f x %.3f, LEF SIZE %.3f x %.3f" % (n, w, h, sizes[n][0], sizes[n][1]))

for x in faults:
    print("FAULT " + x)
if faults:
    sys.exit(1)
print("ok gds_lib %d cells" % len(names))
