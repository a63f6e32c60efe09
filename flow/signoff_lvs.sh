#!/bin/bash
# flow/signoff_lvs.sh -- LVS of the routed block's merged GDS.
#   flow/signoff_lvs.sh RESULTS_DIR OUTDIR [TOP]
# 1. openroad: write_verilog -include_pwr_gnd of RESULTS_DIR/6_final.odb (reference)
# 2. Magic: gds read RESULTS_DIR/6_final.gds, power ports from the GDS labels,
#    extract all, ext2spice lvs                              (flow/extract.tcl)
# 3. netgen: layout vs the powered netlist, whose cells resolve to the kit's
#    sky130_fd_sc_hd spice and batik's hand-written cells/*.spice
# 4. judged from netgen's JSON and text by check/lvs_judge.tcl
# Prints "LVS batik_pcu match|mismatch (why)" and "LVS TIME ..." lines.
# (tests/test_block.sh plants a fault with a deliberate-test-bug patch applied
# to a copy, tests/cases/block/lvs_swap_d.patch: no switch here turns one on)
# Exit 0 match, 1 mismatch, 2 tool failure.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
res=$(readlink -f "$1"); out=$(mkdir -p "$2" && cd "$2" && pwd); top=${3:-batik_pcu}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$res/6_final.gds" ] && [ -f "$res/6_final.odb" ] || { echo "LVS ERROR no 6_final.gds/.odb in $res"; exit 2; }
rm -f "$out"/pwr.v "$out/$top.spice" "$out"/lvs.txt "$out"/lvs.json
t0=$(date +%s.%N)
BATIK_ODB=$res/6_final.odb BATIK_OUT=$out openroad -no_splash -exit "$here/pwr_netlist.tcl" >"$out/pwr_netlist.log" 2>&1
[ -s "$out/pwr.v" ] || { echo "LVS ERROR write_verilog failed (see $out/pwr_netlist.log)"; exit 2; }
BATIK_GDS=$res/6_final.gds BATIK_TOP=$top BATIK_OUT=$out \
    magic -dnull -noconsole -rcfile "$RC" "$here/extract.tcl" </dev/null >"$out/extract.log" 2>&1
grep -q '^EXTRACT ok' "$out/extract.log" || { echo "LVS ERROR extraction: $(grep '^EXTRACT' "$out/extract.log")"; exit 2; }
t1=$(date +%s.%N)
# schematics of every cell master the powered netlist uses
spice="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
for c in $(grep -o '^ *batik__[A-Za-z0-9_]*' "$out/pwr.v" | sort -u); do
    f=$root/cells/${c#batik__}.spice
    [ -f "$f" ] || { echo "LVS ERROR no schematic $f"; exit 2; }
    # in the kit's device form, as check/lvs.sh compares a cell (narrow nFETs
    # by the kit's name; check/kitform.tcl)
    mkdir -p "$out/ref"
    tclsh "$root/check/kitform.tcl" "$f" "$out/ref/${c#batik__}.spice" || { echo "LVS ERROR schematic $f not read"; exit 2; }
    spice="$spice $out/ref/${c#batik__}.spice"
done
(cd "$out" && BATIK_LAYOUT=$out/$top.spice BATIK_PWRV=$out/pwr.v BATIK_SPICE="$spice" \
    BATIK_TOP=$top BATIK_REPORT=$out/lvs.txt netgen -batch source "$here/lvs_netgen.tcl" \
    </dev/null >"$out/netgen.log" 2>&1)
[ -f "$out/lvs.json" ] || { [ -f "$out/lvs.txt.json" ] && mv "$out/lvs.txt.json" "$out/lvs.json"; }
t2=$(date +%s.%N)
[ -f "$out/lvs.txt" ] || { echo "LVS ERROR netgen wrote no report (see $out/netgen.log)"; exit 2; }
tclsh "$root/check/lvs_judge.tcl" "$top" "$out/lvs.json" "$out/lvs.txt"
rc=$?
awk -v a="$t0" -v b="$t1" -v c="$t2" 'BEGIN{printf "LVS TIME extract %.1fs netgen %.1fs\n", b-a, c-b}'
exit $rc
