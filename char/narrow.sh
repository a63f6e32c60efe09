#!/bin/bash
# char/narrow.sh -- dmlnand2b_1 on 0.36 um nFETs (the library cell) beside its
# 0.42 um version (tests/cases/narrow/dmlnand2b_1_w042.spice), both built,
# extracted with R and C and simulated the same way -> reports/narrow.md.
#   make narrow          (needs `make` first: build/netlists, build/cells)
# Each version: char/char.tcl (the Liberty tables, both CI corners) and
# char/dml.tcl (precharge margin, retention, static and dynamic delay and
# energy), each into its own run folder under build/narrow/; the 0.42 um
# version is built and extracted here into build/narrow/w042/.
# The comparison itself: char/narrow.tcl.
set -e
cd "$(dirname "$0")/.."
ROOT=$PWD
N=$ROOT/build/narrow; mkdir -p $N
MAGICRC=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc
out=${1:-reports/narrow.md}
[ -f build/netlists/dmlnand2b_1.spice ] || { echo "narrow: no build/netlists/dmlnand2b_1.spice (make first)" >&2; exit 1; }
# the 0.42 um version: build, extract (port order from its schematic in kit form)
rm -rf $N/w042; mkdir -p $N/w042/netlists
bin/batik build tests/cases/narrow/dmlnand2b_1_w042.spice -o $N/w042/cell > $N/w042/build.log 2>&1
tclsh check/kitform.tcl tests/cases/narrow/dmlnand2b_1_w042.spice $N/w042/ref.spice
BATIK_CELLS="$N/w042/cell/batik__dmlnand2b_1.mag=$N/w042/ref.spice" BATIK_OUT=$N/w042/pex \
    magic -dnull -noconsole -rcfile "$MAGICRC" batik/pex.tcl </dev/null > $N/w042/pex.log 2>&1
ln -sf ../pex/batik__dmlnand2b_1.pex.spice $N/w042/netlists/dmlnand2b_1.spice
mkdir -p $N/w036; ln -sfn $ROOT/build/netlists $N/w036/netlists
ln -sfn $ROOT/build/cells/dmlnand2b_1 $N/w036/cell
for v in w036 w042; do
    NETLIST_DIR=$N/$v/netlists tclsh char/char.tcl -cells dmlnand2b_1 -out $N/$v/char > $N/$v/char.log 2>&1
    tclsh char/dml.tcl -cells dmlnand2b_1 -netlists $N/$v/netlists -out $N/$v/dml.tsv -run $N/$v/dmlrun > $N/$v/dml.log 2>&1
done
rev=$(bash scripts/rev.sh)
tclsh char/narrow.tcl $N "make narrow at $rev" > $out.tmp && mv $out.tmp $out
echo "[report] $out"
