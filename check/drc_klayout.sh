#!/bin/bash
# check/drc_klayout.sh -- the kit's KLayout DRC deck, once, over the single GDS
# written by check/drc_magic.tcl (all tap wrappers + the abutment array).
#   check/drc_klayout.sh DIR/checks.gds [TOP]        (map: DIR/checks_map.tsv)
# Prints "KLAYOUT NAME N [rules]" per cell (see check/lyrdb.tcl) and
# "KLAYOUT TIME s". Exit 0 clean, 1 violations, 2 tool failure.
here=$(cd "$(dirname "$0")" && pwd)
gds=$(readlink -f "$1"); top=${2:-batik_checks}
[ -f "$gds" ] || { echo "KLAYOUT ERROR no GDS '$1'"; exit 2; }
dir=$(dirname "$gds"); base=$(basename "$gds" .gds)
map=${BATIK_MAP:-$dir/${base}_map.tsv}
rdb=$dir/$base.lyrdb
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
rm -f "$rdb"
t0=$(date +%s.%N)
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 >"$dir/$base.klayout.log" 2>&1
rc=$?
t1=$(date +%s.%N)
if [ $rc -ne 0 ] || [ ! -s "$rdb" ] || ! grep -q '<report-database>' "$rdb"; then
    echo "KLAYOUT ERROR klayout exit $rc, no report (see $dir/$base.klayout.log)"; exit 2
fi
tclsh "$here/lyrdb.tcl" "$rdb" "$map"
rc=$?
awk -v a="$t0" -v b="$t1" 'BEGIN{printf "KLAYOUT TIME %.1f\n", b-a}'
exit $rc
