#!/bin/bash
# char/dml_sizing.sh -- the DML sizing study: every point of char/dml_sizing.tcl
# built (bin/batik build), extracted with R and C (batik/pex.tcl, against its
# own schematic in kit form) and simulated by char/dml.tcl, each point in its
# own run folder build/dml_sizing/TOPOLOGY/wW/, JOBS points at once (one
# ngspice process, one thread each) -> reports/dml_sizing.tsv.
#   make dml-sizing        (JOBS default: the core count)
set -e
cd "$(dirname "$0")/.."
ROOT=$PWD
D=$ROOT/build/dml_sizing
out=${1:-reports/dml_sizing.tsv}
JOBS=${JOBS:-$(nproc)}
MAGICRC=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc
# the commit the run is of, taken before it starts
rev=$(bash scripts/rev.sh)
rm -rf "$D"; mkdir -p "$D"
tclsh char/dml_sizing.tcl plan "$D"
# one point: its schematic FILE (named after the base cell), the cells it is
# simulated as (comma-separated); status file: ok or the stage that failed
point() {
    p=$1; cells=$2; sch=$3
    pd=$D/$p; base=$(basename "$sch" .spice)
    if ! bin/batik build "$D/$sch" -o "$pd/cell" > "$pd/build.log" 2>&1; then echo "build failed" > "$pd/status"; return 0; fi
    tclsh check/kitform.tcl "$D/$sch" "$pd/ref.spice" > "$pd/kitform.log" 2>&1 || { echo "kitform failed" > "$pd/status"; return 0; }
    BATIK_CELLS="$pd/cell/batik__$base.mag=$pd/ref.spice" BATIK_OUT=$pd/pex \
        magic -dnull -noconsole -rcfile "$MAGICRC" batik/pex.tcl </dev/null > "$pd/pex.log" 2>&1 || true
    [ -s "$pd/pex/batik__$base.pex.spice" ] || { echo "extraction failed" > "$pd/status"; return 0; }
    mkdir -p "$pd/netlists"
    for c in ${cells//,/ }; do ln -sf "../pex/batik__$base.pex.spice" "$pd/netlists/$c.spice"; done
    if ! tclsh char/dml.tcl -cells "${cells//,/ }" -netlists "$pd/netlists" -out "$pd/dml.tsv" -run "$pd/run" -jobs 1 > "$pd/dml.log" 2>&1; then
        echo "simulation failed" > "$pd/status"; return 0; fi
    echo ok > "$pd/status"
}
export -f point; export D MAGICRC
t0=$(date +%s)
tail -n +2 "$D/points.tsv" | awk -F'\t' '{print $2, $3, $4}' | xargs -P "$JOBS" -n 3 bash -c 'point "$@"' _
secs=$(( $(date +%s) - t0 ))
tclsh char/dml_sizing.tcl report "$D" "\`JOBS=$JOBS bash char/dml_sizing.sh\` (what make dml-sizing runs; $JOBS points at once, $secs s) at $rev" > "$out.tmp"
mv "$out.tmp" "$out"
echo "[report] $out ($(tail -n +2 "$D/points.tsv" | grep -c .) points, $secs s)"
