#!/bin/bash
# tests/test_block.sh -- the block flow (flow/run.sh) and its sign-off.
# Prints ok/FAIL/skip lines (tests/run counts them). Runs:
#  - flow/block.v uses every batik row cell (cells/hd_neighbours.tsv) >= 2 times,
#    and flow/gen_block.tcl regenerates flow/block.v and flow/block_hd.v unchanged;
#  - flow/sim_block.sh: both netlists compute the unit (Icarus), and a planted
#    input swap in a copy is caught;
#  - flow/run.sh: ORFS floorplan..finish, kept batik instances, Magic + KLayout DRC,
#    Magic/netgen LVS, OpenSTA tt and ss, reports/block.md; every step must pass;
#  - planted faults on the routed block: a met1 spacing cut (both DRC decks must
#    count it) and two swapped flop inputs in the LVS reference (must mismatch).
# Variant: batik when batik's LEF, Liberty (tt, ss) and GDS are all found
# (flow/views.sh; BATIK_LEF/BATIK_LIB/BATIK_LIB_SS/BATIK_GDS override), else the
# hd-only smoke variant, with a "skip" line for the batik block.
# BATIK_BLOCK_VARIANT=batik|hd forces one.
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
tmp=$(mktemp -d)
cp flow/block.v flow/block_hd.v "$tmp/"
tclsh flow/gen_block.tcl >/dev/null
if cmp -s flow/block.v "$tmp/block.v" && cmp -s flow/block_hd.v "$tmp/block_hd.v"; then
    ok "flow/gen_block.tcl regenerates block.v and block_hd.v unchanged"
else
    bad "flow/block.v or block_hd.v differ from flow/gen_block.tcl's output"
    cp "$tmp/block.v" "$tmp/block_hd.v" flow/
fi
rm -rf "$tmp"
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

# --- the flow
BATIK_MAKE_LEF=1 . flow/views.sh
variant=${BATIK_BLOCK_VARIANT:-}
if [ -z "$variant" ]; then
    if [ $BATIK_VIEWS_OK = 1 ]; then variant=batik
    else
        echo "skip block batik: batik views incomplete ($(echo $BATIK_VIEWS_WHY | wc -w) missing: $(echo $BATIK_VIEWS_WHY | cut -c1-120)...)"
        variant=hd
    fi
fi
out=build/block/test_$variant.log
flow/run.sh "$variant" >"$out" 2>&1
rc=$?
while read -r tag name st t rest; do
    [ "$tag" = STEP ] || continue
    if [ "$st" = ok ]; then ok "block $variant $name ($t) $rest"; else bad "block $variant $name ($t) $rest"; fi
done <"$out"
grep -q '^STEP sta_ss' "$out" || bad "block $variant: flow stopped early (see $out)"
[ $rc = 0 ] || bad "block $variant: flow/run.sh exited $rc (see $out)"
rep=reports/block.md; [ $variant = batik ] || rep=reports/block_$variant.md
[ -s $rep ] && grep -q 'LVS' $rep && ok "block $variant report $rep" || bad "block $variant: no report $rep"

# --- planted faults on the routed block
res=build/block/results/sky130hd/batik_pcu/$variant
pl=build/block/signoff/$variant-planted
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
    BATIK_LVS_PLANT="pa_reg pb_reg" flow/signoff_lvs.sh $res $pl/lvs batik_pcu >$pl/lvs.log 2>&1
    lvs_rc=$?
    [ $lvs_rc = 1 ] && grep -q '^LVS batik_pcu mismatch' $pl/lvs.log && ok "planted swap of pa_reg/pb_reg inputs caught by LVS" \
        || bad "planted LVS fault not caught (exit $lvs_rc): $(grep '^LVS' $pl/lvs.log | cut -c1-200)"
else
    bad "block $variant: no routed GDS for the planted faults"
fi
exit $fails
