# batik/gds.py -- one GDS of the whole library from the cells' own GDS
# (written by Magic in `bin/batik build`), for ORFS's ADDITIONAL_GDS:
#
#   klayout -b -r batik/gds.py -rd out=build/gds/batik.gds -rd cells="a.gds b.gds ..."
#
# Every input must hold exactly one top cell, batik__NAME, and no two inputs
# the same name; the cells are copied in name order with their layers as
# they are, and the file carries no time stamps, so the same inputs give the
# same bytes. Prints "GDS N cells -> OUT"; exits 1 on any fault.
import sys
import klayout.db as db

out_path = globals().get("out")
files = globals().get("cells", "").split()
faults = []
if not out_path or not files:
    faults.append("usage: -rd out=FILE -rd cells=\"A.gds B.gds ...\"")

merged = db.Layout()
merged.dbu = 0.001
tops = {}
for f in files:
    src = db.Layout()
    try:
        src.read(f)
    except Exception as e:  # unreadable or missing file
        faults.append("%s: %s" % (f, e))
        continue
    if abs(src.dbu - merged.dbu) > 1e-12:
        faults.append("%s: dbu %g, want %g" % (f, src.dbu, merged.dbu))
        continue
    t = list(src.each_top_cell())
    names = [src.cell(i).name for i in t]
    if len(t) != 1 or not names[0].startswith("batik__"):
        faults.append("%s: top cells %s, want one batik__NAME" % (f, names))
        continue
    if names[0] in tops:
        faults.append("%s: %s already read from %s" % (f, names[0], tops[names[0]][0]))
        continue
    tops[names[0]] = (f, src, t[0])

for name in sorted(tops):
    f, src, ci = tops[name]
    if src.cell(ci).child_cells() > 0:
        faults.append("%s: %s has sub-cells (batik cells are flat)" % (f, name))
        continue
    dst = merged.create_cell(name)
    dst.copy_shapes(src.cell(ci))

if faults:
    for x in faults:
        print("GDSERROR " + x)
    sys.exit(1)

opt = db.SaveLayoutOptions()
opt.format = "GDS2"
opt.gds2_write_timestamps = False
opt.gds2_libname = "batik"
merged.write(out_path, opt)
print("GDS %d cells -> %s" % (len(tops), out_path))
