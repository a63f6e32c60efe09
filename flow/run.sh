#!/bin/bash
# flow/run.sh -- the whole block flow of batik_pcu and its sign-off.
#   flow/run.sh [batik|hd]          (default: batik; hd is the smoke variant, only when asked)
# Environment: BATIK_LEF BATIK_LIB BATIK_LIB_SS BATIK_GDS (see flow/views.sh),
#   FLOW_HOME (default /opt/orfs/flow), NUM_CORES (default nproc), PDK_ROOT,
#   BATIK_NETLIST (another netlist of batik_pcu), BATIK_KEEP=1 to reuse an earlier ORFS run instead of starting clean.
# Work goes to build/block/ (ORFS WORK_HOME) and build/block/signoff/VARIANT/.
# Steps, each timed into build/block/signoff/VARIANT/times.tsv:
#   ORFS synth (netlist copy), floorplan, place, cts, route, finish (merged GDS),
#   each from the ORFS logs, and orfs_total = wall clock of the whole make run;
#   pin_access (batik variant: flow/pin_access.tcl), keep (batik instances survive), drc, lvs,
#   rcx_RC (flow/rcx.tcl: one SPEF per RC corner the CI corners name, spec corner C rc),
#   sta_P per CI corner (flow/sta.tcl, a gate: setup/hold slack >= 0, no
#   transition/capacitance/fanout violation), limit_P_0.99x_fails and
#   limit_P_1.01x_passes (STA again with the clock period at 0.99x / 1.01x the
#   critical period = period - worst setup slack: must fail / pass), spec
#   (flow/spec_check.tcl: the values used against spec/batik.tcl); then flow/report.sh.
# Every number comes from spec/batik.tcl (BATIK_SPEC, exported for ORFS and the tools).
# Every step line is "STEP name ok|FAIL seconds detail". Exit 0 when all pass.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
cd "$root" || exit 2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=${NUM_CORES:-$(nproc)}
# OpenMP threads that spin-wait cost minutes of system time on a busy machine
export OMP_WAIT_POLICY=${OMP_WAIT_POLICY:-PASSIVE}
export BATIK_SPEC=${BATIK_SPEC:-$root/spec/batik.tcl}
spec() { tclsh "$(dirname "$BATIK_SPEC")/get.tcl" "$@"; }
BATIK_MAKE_LEF=1 . "$here/views.sh"
variant=${1:-${BATIK_VARIANT:-batik}}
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
  echo "commit	$(bash "$root/scripts/rev.sh")"
  echo "netlist	${BATIK_NETLIST:-$here/$([ $variant = hd ] && echo block_hd.v || echo block.v)}"
  echo "spec	$BATIK_SPEC"; echo "or_seed	$(spec seeds orfs)"; } >"$S/run.env"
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
    BATIK_LEF="$BATIK_LEF" openroad -no_splash -exit "$here/pin_access.tcl" >"$S/pin_access.log" 2>&1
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

# OpenRCX: one SPEF per RC corner that a CI corner names (spec corner C rc),
# each with the kit's rules file spec(rc RC) (flow/rcx.tcl)
corners=$(spec ci_corners)
for rc in $(for c in $corners; do spec corner "$c" rc; done | awk '!seen[$0]++'); do
    t0=$(now)
    spef=$RES/6_final.$rc.spef; rm -f "$spef"
    BATIK_ODB=$RES/6_final.odb BATIK_RC=$rc BATIK_SPEF=$spef \
        openroad -no_splash -exit "$here/rcx.tcl" >"$S/rcx_$rc.log" 2>&1
    if grep -q "^RCX ok $rc " "$S/rcx_$rc.log" && [ -s "$spef" ]; then
        echo "RCX md5 $(md5sum <"$spef" | cut -d' ' -f1) $spef" >>"$S/rcx_$rc.log"
        step rcx_$rc ok "$t0" "$(sed -n "s/^RCX ok $rc nets //p" "$S/rcx_$rc.log") nets, rules $(spec rc "$rc") -> $(basename "$spef")"
    else
        step rcx_$rc FAIL "$t0" "$(grep -m1 -E '^RCX FAIL|ERROR' "$S/rcx_$rc.log") (see $S/rcx_$rc.log)"
    fi
done

# OpenSTA at each CI corner: that corner's Liberty (hd + batik) and the SPEF of
# its RC corner; a gate (flow/sta.tcl exits 1 and prints "STA P FAIL ...")
HDL=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
run_sta() {   # run_sta CORNER LABEL [PERIOD] -> $S/sta_LABEL.log
    local C=$1 p libs bl
    p=$(spec corner "$C" process)
    case $p in tt) bl=$BATIK_LIB ;; ss) bl=$BATIK_LIB_SS ;; *) bl="" ;; esac
    libs="$HDL/sky130_fd_sc_hd__$C.lib"
    [ "$variant" = batik ] && libs="$libs $bl"
    BATIK_CORNER=$C BATIK_LABEL=$2 BATIK_PERIOD=${3:-} BATIK_LIBS="$libs" BATIK_V=$RES/6_final.v \
        BATIK_SDC=$RES/6_final.sdc BATIK_SPEF=$RES/6_final.$(spec corner "$C" rc).spef \
        BATIK_TOP=batik_pcu BATIK_OUT=$S sta -no_init -exit "$here/sta.tcl" >"$S/sta_$2.log" 2>&1
}
# any error or warning of OpenSTA fails the step (none is expected: read it, then fix the cause)
sta_bad() { grep -E '^(Error|Warning)' "$1" | head -3 | tr '\n' ' '; }
for C in $corners; do
    p=$(spec corner "$C" process)
    t0=$(now)
    run_sta "$C" "$p"
    line=$(grep -E "^STA $p (ok|FAIL) " "$S/sta_$p.log")
    bad=$(sta_bad "$S/sta_$p.log")
    if [ "${line#STA $p ok }" != "$line" ] && [ -z "$bad" ]; then step sta_$p ok "$t0" "$C rc $(spec corner "$C" rc): ${line#STA $p ok }"
    else step sta_$p FAIL "$t0" "$C: ${bad:-${line:-no result}} $(grep -E "^STA $p check .* FAIL" "$S/sta_$p.log" | cut -d' ' -f4- | tr '\n' ';') (see $S/sta_$p.log)"; fi
done
# the other side of the gate: the clock 1 % faster than the critical period
# (period - worst setup slack of the run above) must fail on setup, 1 % slower must pass
for C in $corners; do
    p=$(spec corner "$C" process)
    crit=$(grep -E "^STA $p (ok|FAIL) " "$S/sta_$p.log" | sed -n 's/.* critical \([-0-9.]*\) .*/\1/p')
    for f in 0.99 1.01; do
        t0=$(now)
        name=limit_${p}_${f}x_$([ $f = 0.99 ] && echo fails || echo passes)
        [ -n "$crit" ] || { step "$name" FAIL "$t0" "no critical period from sta_$p"; continue; }
        per=$(awk -v c="$crit" -v f="$f" 'BEGIN{printf "%.4f", c*f}')
        run_sta "$C" "${p}_${f}x" "$per"
        line=$(grep -E "^STA $p (ok|FAIL) " "$S/sta_${p}_${f}x.log")
        got=$(echo "$line" | sed -n 's/.* period \([0-9.]*\) setup \([-0-9.]*\) .*/period \1 setup \2/p')
        if [ $f = 0.99 ]; then   # must fail, and on setup slack alone
            if [ "${line% failed: setup_slack}" != "$line" ] && echo "$got" | grep -q "period $per "; then
                step "$name" ok "$t0" "critical $crit ns; at 0.99x ($per ns) STA fails on setup as it must: $got"
            else step "$name" FAIL "$t0" "critical $crit ns; at 0.99x ($per ns) expected a setup FAIL, got: ${line:-no result}"; fi
        else
            if [ "${line#STA $p ok }" != "$line" ] && echo "$got" | grep -q "period $per "; then
                step "$name" ok "$t0" "critical $crit ns; at 1.01x ($per ns) STA passes: $got"
            else step "$name" FAIL "$t0" "critical $crit ns; at 1.01x ($per ns) expected ok, got: ${line:-no result}"; fi
        fi
    done
done

# the values the flow used (routed SDC, STA logs, RCX logs, router seed) against spec/batik.tcl
t0=$(now)
tclsh "$here/spec_check.tcl" "$RES" "$S" >"$S/spec_check.log" 2>&1; rc=$?
nok=$(grep -c '^ok ' "$S/spec_check.log"); nf=$(grep -c '^FAIL ' "$S/spec_check.log")
step spec "$([ $rc = 0 ] && [ "$nf" = 0 ] && [ "$nok" -gt 0 ] && echo ok || echo FAIL)" "$t0" \
    "$nok values as spec/batik.tcl, $nf not$([ "$nf" = 0 ] || echo ": $(grep '^FAIL ' "$S/spec_check.log" | cut -d' ' -f2 | tr '\n' ' ')")"

# the report: build/block/block.md (block_hd.md) for the committed netlists
# (`make block` copies it to reports/), build/block/report_*.md for any other
# (BATIK_NETLIST) netlist; the flow writes nothing outside build/
if [ -n "$BATIK_NETLIST" ]; then rep=$W/report_$(basename "$S").md
else rep=$W/block.md; [ $variant = hd ] && rep=$W/block_hd.md; fi
"$here/report.sh" "$variant" "$(basename "$S")" "$rep" || fail=1
exit $fail
