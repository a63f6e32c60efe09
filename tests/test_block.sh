#!/bin/bash
# tests/test_block.sh -- the block flow (flow/run.sh) and its sign-off.
# Prints ok/FAIL lines (tests/run counts them). Writes only under build/. Runs:
#  - flow/block.v uses every batik row cell (cells/hd_neighbours.tsv) >= 2 times,
#    and flow/gen_block.tcl, writing into build/block/gen/, regenerates
#    flow/block.v and flow/block_hd.v unchanged;
#  - flow/sim_block.sh: both netlists compute the unit (Icarus), and a planted
#    input swap in a copy is caught;
#  - flow/run.sh batik: ORFS floorplan..finish, kept batik instances, Magic + KLayout DRC,
#    Magic/netgen LVS, OpenRCX per RC corner, OpenSTA at each CI corner as a gate,
#    the clock at 0.99x / 1.01x the critical period (must fail / pass), the
#    values used against spec/batik.tcl, build/block/block.md; every step must pass;
#  - planted faults on the routed block: a met1 spacing cut (both DRC decks must
#    count it), two swapped flop inputs in the LVS reference (a deliberate-test-bug patch,
#    tests/cases/block/lvs_swap_d.patch, on a copy of flow/signoff_lvs.sh: must mismatch),
#    constraints STA must fail (hold, transition, capacitance, fanout), and
#    records flow/spec_check.tcl must fail (period, RC pairing, derate, input
#    transition, router seed).
# Always the batik block: batik's LEF, Liberty (tt, ss) and GDS must be found
# (flow/views.sh; BATIK_LEF/BATIK_LIB/BATIK_LIB_SS/BATIK_GDS override); if any is
# missing, that is a FAIL.
cd "$(dirname "$0")/.." || exit 2
root=$PWD
fails=0
ok()   { echo "ok $*"; }
bad()  { echo "FAIL $*"; fails=1; }

# --- the netlist
cnt=$(grep -oE '^ *batik__[A-Za-z0-9_]+' flow/block.v | sort | uniq -c)
for c in $(ls cells/*.spice | xargs -n1 basename | sed 's/\.spice$//'); do   # every library cell (cells/wip/ excluded)
    n=$(echo "$cnt" | awk -v c="batik__$c" '$2==c{print $1}')
    [ "${n:-0}" -ge 2 ] && ok "block.v uses batik__$c x$n" || bad "block.v uses batik__$c ${n:-0} times (< 2)"
done
gen=build/block/gen
rm -rf $gen
tclsh flow/gen_block.tcl -dir $gen >/dev/null
for f in block.v block_hd.v; do
    if cmp -s flow/$f $gen/$f; then ok "flow/gen_block.tcl regenerates flow/$f unchanged ($gen/$f)"
    else bad "flow/$f differs from flow/gen_block.tcl's output $gen/$f"; fi
done
# the logic: both netlists against the unit's definition; and a planted swap
# of gt1_1's inputs in a copy must be caught
while read -r tag n st rest; do
    [ "$tag" = SIM ] || continue
    [ "$st" = ok ] && ok "$n.v computes the unit ($rest vectors, Icarus)" || bad "$n.v logic: $st $rest"
done < <(flow/sim_block.sh 2>&1)
mkdir -p build/block/sim
sed 's/batik__gt1_1 u23 (.A(a_q\[0\]), .B(b_q\[0\])/batik__gt1_1 u23 (.A(b_q[0]), .B(a_q[0])/' flow/block.v >build/block/sim/planted_gt1.v
if grep -q 'u23 (.A(b_q' build/block/sim/planted_gt1.v && flow/sim_block.sh build/block/sim/planted_gt1.v | grep -q '^SIM planted_gt1 FAIL'; then
    ok "planted gt1_1 A/B swap caught by the logic check"
else
    bad "planted gt1_1 A/B swap not caught by the logic check"
fi

# --- the flow: always the batik block
BATIK_MAKE_LEF=1 . flow/views.sh
variant=batik
if [ $BATIK_VIEWS_OK = 1 ]; then ok "batik views complete (LEF, Liberty tt and ss, GDS of every cell)"
else bad "batik views incomplete ($(echo $BATIK_VIEWS_WHY | wc -w) missing: $(echo $BATIK_VIEWS_WHY | cut -c1-200))"; fi
out=build/block/test_$variant.log
flow/run.sh "$variant" >"$out" 2>&1
rc=$?
while read -r tag name st t rest; do
    [ "$tag" = STEP ] || continue
    if [ "$st" = ok ]; then ok "block $variant $name ($t) $rest"; else bad "block $variant $name ($t) $rest"; fi
done <"$out"
for s in rcx_nom rcx_max sta_tt sta_ss limit_tt_0.99x_fails limit_tt_1.01x_passes limit_ss_0.99x_fails limit_ss_1.01x_passes spec; do
    grep -q "^STEP $s " "$out" || bad "block $variant: no step $s (flow stopped early? see $out)"
done
[ $rc = 0 ] || bad "block $variant: flow/run.sh exited $rc (see $out)"
rep=build/block/block.md
[ -s $rep ] && grep -q 'LVS' $rep && grep -q 'STA ss' $rep && ok "block $variant report $rep" || bad "block $variant: no report $rep"

# --- planted faults on the routed block
res=build/block/results/sky130hd/batik_pcu/$variant
sig=build/block/signoff/$variant
pl=build/block/signoff/$variant-planted
rm -rf $pl
if [ -f $res/6_final.gds ]; then
    mkdir -p $pl
    klayout -b -r flow/damage_gds.py -rd input=$root/$res/6_final.gds -rd output=$root/$pl/damaged.gds \
        -rd top=batik_pcu >$pl/damage.log 2>&1
    flow/signoff_drc.sh $pl/damaged.gds $pl/drc batik_pcu >$pl/drc.log 2>&1
    drc_rc=$?
    m=$(awk '$1=="DRC" && $2=="magic"{print $3}' $pl/drc.log); k=$(awk '$1=="DRC" && $2=="klayout"{print $3}' $pl/drc.log)
    [ $drc_rc = 1 ] && [ "${m:-0}" -gt 0 ] && grep -q 'met1.2' $pl/drc.log && ok "planted met1 spacing cut caught by Magic ($m)" \
        || bad "planted met1 spacing cut not caught by Magic: $(grep '^DRC' $pl/drc.log | tr '\n' ' ')"
    [ "${k:-0}" -gt 0 ] && grep -q 'm1.2' $pl/drc.log && ok "planted met1 spacing cut caught by KLayout ($k)" \
        || bad "planted met1 spacing cut not caught by KLayout: $(grep '^DRC' $pl/drc.log | tr '\n' ' ')"
    # a copy of the sign-off with the deliberate test bug
    # tests/cases/block/lvs_swap_d.patch (the other flow files, cells/ and
    # check/ linked)
    C=$pl/copy; rm -rf $C; mkdir -p $C/flow
    for f in flow/*; do ln -s $root/$f $C/$f; done
    rm $C/flow/signoff_lvs.sh; cp flow/signoff_lvs.sh $C/flow/; ln -s $root/cells $C/cells; ln -s $root/check $C/check
    if ! patch -s --fuzz=0 -p1 -d $C < tests/cases/block/lvs_swap_d.patch > $pl/patch.log 2>&1; then
        bad "planted LVS fault: tests/cases/block/lvs_swap_d.patch does not apply to flow/signoff_lvs.sh ($(head -1 $pl/patch.log))"
    else
        $C/flow/signoff_lvs.sh $res $pl/lvs batik_pcu >$pl/lvs.log 2>&1
        lvs_rc=$?
        [ $lvs_rc = 1 ] && grep -q '^LVS batik_pcu mismatch' $pl/lvs.log && ok "planted swap of pa_reg/pb_reg inputs caught by LVS" \
            || bad "planted LVS fault not caught (exit $lvs_rc): $(grep '^LVS' $pl/lvs.log | cut -c1-200)"
    fi
else
    bad "block $variant: no routed GDS for the planted faults"
fi

# STA is a gate: the routed SDC plus a 5 ns hold uncertainty and limits no
# cell meets must fail at tt on exactly hold, transition, capacitance and fanout
if [ -f $res/6_final.sdc ] && [ -f $res/6_final.nom.spef ]; then
    mkdir -p $pl
    { cat $res/6_final.sdc
      echo "set_clock_uncertainty -hold 5.0 [get_clocks clk]"
      echo "set_max_transition 0.001 [current_design]"
      echo "set_max_capacitance 0.0001 [current_design]"
      echo "set_max_fanout 1 [current_design]"; } >$pl/limits.sdc
    HDL=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
    BATIK_CORNER=tt_025C_1v80 BATIK_LABEL=tt_planted BATIK_LIBS="$HDL/sky130_fd_sc_hd__tt_025C_1v80.lib $BATIK_LIB" \
        BATIK_V=$res/6_final.v BATIK_SDC=$pl/limits.sdc BATIK_SPEF=$res/6_final.nom.spef BATIK_TOP=batik_pcu BATIK_OUT=$pl \
        sta -no_init -exit flow/sta.tcl >$pl/sta_tt_planted.log 2>&1
    src=$?
    v=$(grep -E '^STA tt (ok|FAIL) ' $pl/sta_tt_planted.log)
    [ $src = 1 ] && [ "${v%failed: hold_slack, max_transition, max_capacitance, max_fanout}" != "$v" ] \
        && ok "planted hold uncertainty and tight limits fail STA (exit $src): ${v#STA tt }" \
        || bad "planted hold uncertainty and tight limits: STA exit $src, '${v:-no verdict}' (see $pl/sta_tt_planted.log)"
else
    bad "block $variant: no routed SDC/SPEF for the planted STA case"
fi

# flow/spec_check.tcl on planted records: each must fail on its value, and only there
plant_spec() {   # plant_spec WHAT EXPECTED_FAIL NAME=PATH ...
    local what=$1 want=$2; shift 2
    tclsh flow/spec_check.tcl $res $sig "$@" >$pl/spec_$want.log 2>&1
    local src=$? f
    f=$(grep '^FAIL ' $pl/spec_$want.log | cut -d: -f1 | sed 's/^FAIL //' | tr '\n' ' ')
    [ $src = 1 ] && [ "$f" = "$want " ] && ok "planted $what caught by spec_check: $(grep "^FAIL $want:" $pl/spec_$want.log | cut -c1-200)" \
        || bad "planted $what: spec_check exit $src, FAIL lines '$f' (want only $want; see $pl/spec_$want.log)"
}
if [ -f $res/6_final.sdc ] && [ -f $sig/sta_tt.log ]; then
    mkdir -p $pl
    sed -E 's/^(create_clock .*-period )[0-9.]+/\110.1/' $res/6_final.sdc >$pl/period.sdc
    plant_spec "6_final.sdc with the period 10.1" spec_clock_period 6_final.sdc=$pl/period.sdc
    sed -E 's/^(set_timing_derate .*-late )[0-9.]+/\11.0000/' $sig/sta_ss.sdc >$pl/derate.sdc
    plant_spec "sta_ss.sdc with derate late 1.0" spec_derate_late sta_ss.sdc=$pl/derate.sdc
    awk '/^set_input_transition/ && !d {d=1; next} {print}' $res/6_final.sdc >$pl/transition.sdc
    plant_spec "6_final.sdc without one set_input_transition" spec_input_transition 6_final.sdc=$pl/transition.sdc
    sed -E 's/^(STA tt spef .*6_final\.)nom\.spef/\1max.spef/' $sig/sta_tt.log >$pl/sta_tt_max.log
    plant_spec "sta_tt.log claiming the max SPEF for tt" spec_rc_tt_025C_1v80 sta_tt.log=$pl/sta_tt_max.log
    sed -E 's/-or_seed [0-9]+/-or_seed 1/' build/block/logs/sky130hd/batik_pcu/$variant/5_2_route.log >$pl/route_seed.log
    plant_spec "5_2_route.log with -or_seed 1" spec_or_seed 5_2_route.log=$pl/route_seed.log
else
    bad "block $variant: no routed SDC / STA log for the planted spec_check cases"
fi
exit $fails
