#!/bin/bash
# bench/pnr.sh -- one benchmark circuit from netlist to extracted netlist.
#   bench/pnr.sh BENCH VARIANT [CORES]       (BENCH chain|decoder, see bench/gen.tcl)
# 1. bench/gen.tcl writes the structural Verilog
# 2. bench/views.sh finds (or builds, for cells/wip) the batik views it needs
# 3. ORFS sky130hd (bench/config.mk): floorplan, place, CTS, route, merged GDS
# 4. keep: the routed netlist has the same instances as the source
# 5. Magic extraction with R and C of the merged GDS (bench/pex.tcl)
# Work in build/bench/BENCH/VARIANT/ (ORFS in orfs/, extraction in pex/).
# Prints "STEP name ok|FAIL seconds detail" lines; exit 0 when all pass.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
bench=$1; var=$2; cores=${3:-$(nproc)}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_WAIT_POLICY=${OMP_WAIT_POLICY:-PASSIVE}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
top=${bench}_$var
D=$root/build/bench/$bench/$var
rm -rf "$D"; mkdir -p "$D"
now() { date +%s.%N; }
step() { local dt; dt=$(awk -v a="$3" -v b="$(now)" 'BEGIN{printf "%.1f", b-a}')
         echo "STEP $top $1 $2 ${dt}s $4" | tee -a "$D/steps.txt"; [ "$2" = ok ] || exit 1; }
BENCH_LEF=""; BENCH_LIB=""; BENCH_GDS=""
t0=$(now)
# one views directory for every bench and variant: each wip cell is built
# once (the lock keeps parallel variants from building it twice)
V=$root/build/bench/views
mkdir -p "$V"
v=$(flock "$V/.lock" "$here/pick.sh" "$V" 2>&1 | tail -1)
[ "${v#PICK ok}" != "$v" ] || step views FAIL "$t0" "$v"
. "$V/views.env"; . "$V/pick.env"; export BENCH_HEADED BENCH_FOOTED
step views ok "$t0" "${v#PICK ok }"
t0=$(now)
tclsh "$here/gen.tcl" "$bench" "$var" "$D/$top.v" >"$D/gen.txt" || step gen FAIL "$t0" "bench/gen.tcl"
n=$(grep -c '^ *[a-z0-9_]* u[0-9]* (' "$D/$top.v")
step gen ok "$t0" "$n instances: $(sed -n 's/^CELLS //p' "$D/gen.txt")"
t0=$(now)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$D/orfs" NUM_CORES="$cores" \
    BENCH_TOP="$top" BENCH_NETLIST="$D/$top.v" BENCH_LEF="$BENCH_LEF" BENCH_LIB="$BENCH_LIB" BENCH_GDS="$BENCH_GDS" \
    >"$D/orfs.log" 2>&1 || step orfs FAIL "$t0" "$(grep -m1 -E 'ERROR|Error' "$D/orfs.log")"
RES=$D/orfs/results/sky130hd/bench/$top
[ -s "$RES/6_final.gds" ] || step orfs FAIL "$t0" "no merged GDS"
step orfs ok "$t0" "$(grep -h 'BENCH keep' "$D"/orfs/logs/sky130hd/bench/$top/2_1_floorplan.log 2>/dev/null | tr '\n' ' ')"
t0=$(now)
count() { grep -oE '^ *(batik__|sky130_fd_sc_hd__)(dml|inv|gt1|nand|nor)[A-Za-z0-9_]* +u[0-9]+ ' "$1" | awk '{print $1}' | sort | uniq -c; }
if diff <(count "$D/$top.v") <(count "$RES/6_final.v") >"$D/keep.diff"; then step keep ok "$t0" "logic instances unchanged"
else step keep FAIL "$t0" "$(tr '\n' ' ' <"$D/keep.diff")"; fi
t0=$(now)
BENCH_GDS="$RES/6_final.gds" BENCH_TOP=$top BENCH_OUT="$D/pex" \
    magic -dnull -noconsole -rcfile "$RC" "$here/pex.tcl" </dev/null >"$D/pex.log" 2>&1
grep -q '^PEX ok' "$D/pex.log" || step pex FAIL "$t0" "$(grep '^PEX' "$D/pex.log")"
cp "$D/pex/$top.pex.spice" "$D/$top.pex.spice"
step pex ok "$t0" "$(grep '^PEX ok' "$D/pex.log" | cut -c8-200)"
