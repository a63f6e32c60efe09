#!/bin/bash
# tests/test_lib.sh -- the committed views in lib/ equal the regenerated ones
# in build/ (make lib writes both). LEF must be identical token for token;
# Liberty and Verilog delays within spec/batik.tcl's tol regeneration (2 %;
# see tests/libcmp.tcl for why).
# The comparator proves it can fail on a Liberty with one delay halved.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/lib; mkdir -p $T
TOL=$(tclsh spec/get.tcl tol regeneration) || { echo "FAIL lib: no spec tol regeneration"; exit 1; }
cmpf() {  # NAME COMMITTED REGENERATED TOL
    if [ ! -f "$2" ] || [ ! -f "$3" ]; then echo "FAIL $1: missing $2 or $3"; return; fi
    out=$(tclsh tests/libcmp.tcl "$2" "$3" "$4") && echo "ok $1 $out" || echo "FAIL $1: $out (run make lib and commit)"
}
cmpf lef_regenerated lib/batik.lef build/lef/batik.lef 0
for c in tt_025C_1v80 ss_100C_1v60; do
    cmpf liberty_regenerated_$c lib/batik__$c.lib build/lib/batik__$c.lib $TOL
done
cmpf verilog_regenerated lib/batik.v build/lib/batik.v $TOL
# planted: the first cell_rise table row halved must differ
f=build/lib/batik__tt_025C_1v80.lib
if [ -f $f ]; then
    awk 'BEGIN{d=0} /cell_rise/ {r=1} r && /values/ && !d {
         n=split($0, p, "\""); s=p[1]; for(i=2;i<=n;i++){ if(i%2==0){ m=split(p[i],v,","); q=""; for(j=1;j<=m;j++){ q=q (j>1?",":"") (v[j]/2) } s=s "\"" q } else s=s "\"" p[i] } print s; d=1; next } {print}' $f > $T/halved.lib
    if tclsh tests/libcmp.tcl $f $T/halved.lib $TOL >/dev/null; then echo "FAIL lib_compare_catches_halved_delay: not caught"
    else echo "ok lib_compare_catches_halved_delay"; fi
fi
