#!/bin/bash
# flow/run.sh -- the whole block flow of batik_pcu and its sign-off.
#   flow/run.sh [batik|hd]          (default: batik if the views are found, else hd)
# Environment: BATIK_LEF BATIK_LIB BATIK_LIB_SS BATIK_GDS (see flow/views.sh),
#   FLOW_HOME (default /opt/orfs/flow), NUM_CORES (default nproc), PDK_ROOT,
#   BATIK_NETLIST (another netlist of batik_pcu), BATIK_KEEP=1 to reuse an earlier ORFS run instead of starting clean.
# Work goes to build/block/ (ORFS WORK_HOME) and build/block/signoff/VARIANT/.
# Steps, each timed into build/block/signoff/VARIANT/times.tsv:
#   ORFS synth (netlist copy), floorplan, place, cts, route, finish (merged GDS),
#   each from the ORFS logs, and orfs_total = wall clock of the whole make run;
#   pin_access (batik variant: flow/pin_access.tcl), keep (batik instances survive), drc, lvs, sta_tt, sta_ss; then flow/report.sh.
# Every step line is "STEP name ok|FAIL seconds detail". Exit 0 when all pass.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
cd "$root" || exit 2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=${NUM_CORES:-$(nproc)}
# OpenMP threads that spin-wait cost minutes of system time on a busy machine
export OMP_WAIT_POLICY=${OMP_WAIT_POLICY:-PASSIVE}
BATIK_MAKE_LEF=1 . "$here/views.sh"
variant=${1:-${BATIK_VARIANT:-}}
if [ -z "$variant" ]; then
    if [ $BATIK_VIEWS_OK = 1 ]; then variant=batik; else variant=hd; fi
fi
if [ "$variant" = batik ] && [ $BATIK_VIEWS_OK != 1 ]; then
    echo "STEP views FAIL 0 batik views incomplete: $BATIK_VIEWS_WHY"; exit 2
fi
export BATIK_VARIANT=$variant
W=$root/build/block
P=sky130hd/batik_pcu/$variant
RES=$W/results/$P; LOGS=$W/logs/$P
S=$W/signoff/$variant${BATIK_TAG:+-$BATIK_TAG}
if [ "${BATIK_KEEP:-0}" != 1 ]; then
    rm -rf "$W/results/$P" "$W/logs/$P" "$W/objects/$P" "$W/reports/$P" "$S"
fi
mkdir -p "$S"
T=$S/times.tsv; : >"$T"
{ echo "variant	$variant"; echo "cores	$NUM_CORES"; echo "cpus	$(taskset -pc $$ 2>/dev/null | sed 's/.*: //')"
  echo "BATIK_LEF	$BATIK_LEF"; echo "BATIK_LIB	$BATIK_LIB"; echo "BATIK_LIB_SS	$BATIK_LIB_SS"; echo "BATIK_GDS	$BATIK_GDS"
  echo "date	$(date -u +%FT%TZ)"; echo "load	$(cut -d' ' -f1-3 /proc/loadavg)"
  echo "netlist	${BATIK_NETLIST:-$here/$([ $variant = hd ] && echo block_hd.v || echo block.v)}"; } >"$S/run.env"
fail=0
now() { date +%s.%N; }
step() {   # step NAME STATUS T0 DETAIL
    local dt; dt=$(awk -v a="$3" -v b="$(now)" 'BEGIN{printf "%.1f", b-a}')
    printf '%s\t%s\t%s\t%s\n' "$1" "$2" "$dt" "$4" >>"$T"
    echo "STEP $1 $2 ${dt}s $4"
    [ "$2" = ok ] || fail=1
}
if [ "$variant" = batik ]; then   # seconds: every batik pin reachable by the router?
    t0=$(now)
    BATIK_LEF="$BATIK_LEF" timeout 600 openroad -no_splash -exit "$here/pin_access.tcl" >"$S/pin_access.log" 2>&1
    if grep -q '^PINACCESS ok' "$S/pin_access.log"; then step pin_access ok "$t0" "$(sed -n 's/^PINACCESS ok //p' "$S/pin_access.log")"
    else step pin_access FAIL "$t0" "$(grep -o 'No access point for [^ ]* ([a-z0-9_]*)' "$S/pin_access.log" | sed 's/No access point for u[0-9]*\///' | sort -u | tr '\n' ' ')"; fi
fi
ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$W" NUM_CORES="$NUM_CORES")
# One make run (separate per-stage targets re-run earlier stages). The time of
# each stage is the sum of its sub-steps' "Elapsed time" in the ORFS logs.
t0=$(now)
if "${ORFS[@]}" >"$S/orfs.log" 2>&1; then st=ok; why=""
else st=FAIL; why=$(grep -m1 -E 'ERROR|Error' "$S/orfs.log"); fi
tall=$(now)
for stage in 1:synth 2:floorplan 3:place 4:cts 5:route 6:finish; do
    sec=$(cat "$LOGS/${stage%%:*}_"*.log 2>/dev/null | sed -n 's/^Elapsed time: \([0-9:.]*\)\[.*/\1/p' |
          awk -F: '{s=0; for(i=1;i<=NF;i++) s=s*60+$i; t+=s} END{printf "%.1f", t}')
    printf '%s\t%s\t%s\t%s\n' "${stage#*:}" ok "$sec" "from ORFS logs" >>"$T"
done
step orfs_total "$st" "$t0" "$why"
for f in "$LOGS"/*.log; do    # every ORFS sub-step, kept with this run's sign-off
    e=$(sed -n 's/^Elapsed time: \([0-9:.]*\)\[.*/\1/p' "$f" | awk -F: '{s=0; for(i=1;i<=NF;i++) s=s*60+$i; t+=s} END{if (NR) printf "%.2f", t}')
    [ -n "$e" ] && printf '%s\t%s\n' "$(basename "$f" .log)" "$e"
done >"$S/times_orfs.tsv"
[ -f "$RES/6_final.gds" ] || { echo "STEP gds FAIL 0 no merged GDS"; exit 1; }

# the netlist kept every batik cell: same masters, same counts as the source
t0=$(now)
src=$here/block.v; [ "$variant" = hd ] && src=$here/block_hd.v
[ -n "$BATIK_NETLIST" ] && src=$BATIK_NETLIST
count() { grep -oE '^ *(batik__|sky130_fd_sc_hd__)[A-Za-z0-9_]+ +u[0-9_]+ ' "$1" | awk '{print $1}' | sort | uniq -c; }
if diff <(count "$src") <(count "$RES/6_final.v") >"$S/keep.diff"; then
    step keep ok "$t0" "$(count "$src" | awk '{n+=$1} END{print n}') netlist instances unchanged"
else
    step keep FAIL "$t0" "netlist instances changed: $(tr '\n' ' ' <"$S/keep.diff")"
fi

t0=$(now)
"$here/signoff_drc.sh" "$RES/6_final.gds" "$S/drc" batik_pcu >"$S/drc.log" 2>&1; rc=$?
step drc "$([ $rc = 0 ] && echo ok || echo FAIL)" "$t0" "$(grep -E '^DRC (magic|klayout|ERROR)' "$S/drc.log" | tr '\n' ' ')"

t0=$(now)
"$here/signoff_lvs.sh" "$RES" "$S/lvs" batik_pcu >"$S/lvs.log" 2>&1; rc=$?
step lvs "$([ $rc = 0 ] && echo ok || echo FAIL)" "$t0" "$(grep -E '^LVS ' "$S/lvs.log" | grep -v TIME | cut -c1-300)"

HDL=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for c in tt ss; do
    t0=$(now)
    if [ $c = tt ]; then libs="$HDL/sky130_fd_sc_hd__tt_025C_1v80.lib"; bl=$BATIK_LIB
    else libs="$HDL/sky130_fd_sc_hd__ss_100C_1v60.lib"; bl=$BATIK_LIB_SS; fi
    [ "$variant" = batik ] && libs="$libs $bl"
    BATIK_CORNER=$c BATIK_LIBS="$libs" BATIK_V=$RES/6_final.v BATIK_SDC=$RES/6_final.sdc \
        BATIK_SPEF=$RES/6_final.spef BATIK_TOP=batik_pcu BATIK_OUT=$S \
        timeout 600 sta -no_init -exit "$here/sta.tcl" >"$S/sta_$c.log" 2>&1
    line=$(grep "^STA $c " "$S/sta_$c.log")
    bad=$(grep -E '^(Error|Warning: .*(not found|unknown|no liberty))' "$S/sta_$c.log" | head -3 | tr '\n' ' ')
    if [ -n "$line" ] && [ -z "$bad" ]; then step sta_$c ok "$t0" "$line"
    else step sta_$c FAIL "$t0" "${bad:-no result} (see $S/sta_$c.log)"; fi
done

# the report: reports/block.md (block_hd.md) for the committed netlists, a
# file in build/block/ for any other (BATIK_NETLIST) netlist
if [ -n "$BATIK_NETLIST" ]; then rep=$W/report_$(basename "$S").md
else rep=$root/reports/block.md; [ $variant = hd ] && rep=$root/reports/block_hd.md; fi
"$here/report.sh" "$variant" "$(basename "$S")" "$rep" || fail=1
exit $fail
