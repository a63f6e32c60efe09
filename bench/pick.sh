#!/bin/bash
# bench/pick.sh -- the DML cells the benches use, with their views.
#   bench/pick.sh VIEWDIR
# The headed NAND (Type-B) and footed NOR (Type-A) are the drive-1 cells when
# OpenROAD's router can reach every pin (flow/pin_access.tcl), else drive 2.
# Runs bench/views.sh VIEWDIR on every candidate and writes VIEWDIR/pick.env
# (BENCH_HEADED, BENCH_FOOTED, BENCH_PICK_WHY); prints "PICK ok ..." or "PICK FAIL why".
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
V=$1; mkdir -p "$V"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cands="dmlnand2bh_1 dmlnand2bh_2 dmlnor2af_1 dmlnor2af_2"
v=$("$here/views.sh" "$V" dmlnand2b_1 dmlnor2a_1 inv_1 gt1_1 $cands 2>&1 | tail -1)
[ "${v#VIEWS ok}" != "$v" ] || { echo "PICK FAIL $v"; exit 1; }
# the views were kept and the pick is newer than them and than this script: keep it
if [ "${v%(kept)}" != "$v" ] && [ -s "$V/pick.env" ] && [ "$V/pick.env" -nt "$V/views.env" ] && [ "$V/pick.env" -nt "$0" ]; then
    . "$V/pick.env"; echo "PICK ok $BENCH_HEADED $BENCH_FOOTED (kept)"; exit 0
fi
. "$V/views.env"
BATIK_LEF="$BENCH_LEF" openroad -no_splash -exit "$root/flow/pin_access.tcl" >"$V/pin_access.log" 2>&1
bad=$(grep -o 'No access point for [^ ]* (batik__[a-z0-9_]*)' "$V/pin_access.log" | sed 's/.*(batik__\(.*\))/\1/' | sort -u | tr '\n' ' ')
grep -q '^PINACCESS' "$V/pin_access.log" || { echo "PICK FAIL pin access check did not run (see $V/pin_access.log)"; exit 1; }
pick() { for c in "$@"; do case " $bad " in *" $c "*) ;; *) echo $c; return;; esac; done; }
h=$(pick dmlnand2bh_1 dmlnand2bh_2); f=$(pick dmlnor2af_1 dmlnor2af_2)
[ -n "$h" ] && [ -n "$f" ] || { echo "PICK FAIL no routable headed/footed cell (no pin access: $bad)"; exit 1; }
why=""; [ -n "$bad" ] && why="no router pin access: $bad"
{ echo "BENCH_HEADED=$h"; echo "BENCH_FOOTED=$f"; echo "BENCH_PICK_WHY=\"$why\""; } >"$V/pick.env"
echo "PICK ok $h $f${why:+ ($why)}"
