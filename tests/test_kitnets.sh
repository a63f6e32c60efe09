#!/bin/bash
# tests/test_kitnets.sh -- batik on transistor netlists it was never tuned on:
# the kit's own sky130_fd_sc_hd netlists of the cells in KITNETS below
# (tests/kitnet.tcl writes each as a batik input under build/, renamed
# batik__kit_CELL; nothing from the kit is committed), each built with
# bin/batik build and its self-check (Magic drc(full) between kit taps and
# abutted to itself and to its mirror, netgen LVS against that netlist).
# Every one must build (exit 0) with the self-check line in its route.txt:
# nor2b_1, or3_1 and a22o_1 are the netlists whose routing once left poly.2
# notches inside the cell (a jogged gate's stub beside its pad; fillers that
# stuck out past both shapes); the others are three more of the 45
# combinational netlists of up to 14 devices built once by hand for issue 32
# (not repeated here, for CI time: 43 built clean on li1 alone, mux2_1 and
# nor2b_2 only with met1 inside the cell, after a minute or more of failed
# li1 attempts). A cell that does not build is a FAIL naming the
# self-check's message. Reported, not judged: sites beside hd's.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
T=$ROOT/build/tests/kitnets; rm -rf "$T"; mkdir -p "$T"
KITNETS="nor2b_1 or3_1 a22o_1 a2bb2oi_1 mux2i_1 xor2_1"
export BATIK_JOBS=1
for c in $KITNETS; do
    tclsh tests/kitnet.tcl "$c" "$T/kit_$c.spice" 2>"$T/kit_$c.err" || echo "FAIL kitnet_$c: $(cat "$T/kit_$c.err")"
done
ls "$T"/kit_*.spice 2>/dev/null | xargs -P "$(nproc)" -I{} bash -c \
    'f={}; n=$(basename "$f" .spice); bin/batik build "$f" -o "'"$T"'/$n" >"'"$T"'/$n.log" 2>&1; echo $? >"'"$T"'/$n.rc"'
sites() { tclsh <<EOF
source batik/template.tcl; source scripts/hd_sites.tcl
set s [hd_sites]
puts [expr {[dict exists \$s sky130_fd_sc_hd__$1] ? [dict get \$s sky130_fd_sc_hd__$1] : "-"}]
EOF
}
for c in $KITNETS; do
    [ -f "$T/kit_$c.spice" ] || continue
    rc=$(cat "$T/kit_$c.rc" 2>/dev/null || echo none)
    rt=$T/kit_$c/batik__kit_$c.route.txt
    if [ "$rc" = 0 ] && grep -q '^selfcheck drc 0 between kit taps, 0 beside itself and its mirror; lvs match$' "$rt" 2>/dev/null; then
        echo "ok kitnet_$c: built, self-check passed, $(awk '$1=="sites"{print $2}' "$rt") sites (hd $(sites "$c")), met1 $(awk '$1=="met1"{print $2}' "$rt")"
    else
        echo "FAIL kitnet_$c: exit $rc: $(grep -m1 '^batik: cell' "$T/kit_$c.log" | cut -c1-300)"
    fi
done
exit 0
