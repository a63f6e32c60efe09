#!/bin/bash
# tests/test_spec.sh -- the values the build and the flow actually used, read
# back from what they wrote, against spec/batik.tcl (the one place for the
# numbers batik promises). Runs after the tests whose outputs it reads
# (tests/run's order: test_block, test_char, test_dml, test_func, test_lib):
#  - each CI corner's Liberty (build/lib): name, operating conditions, VDD,
#    temperature, default_max_transition, slew axes reaching it, table points;
#    and no Liberty of any other corner;
#  - the re-simulation tolerance char/recheck.tcl judged by (test_char);
#  - the corners and logic level of the functional proof (test_func);
#  - the retention tolerance and margin level of the DML bench (test_dml);
#  - the targets of make bench as its committed reports state them;
#  - the corner, input slew and load of the committed reports/vs_hd.tsv;
#  - the CI time limit scripts/ci_time.sh judges by (at the limit passes,
#    one second over fails);
#  - the routed block (test_block): clock, IO delays, input transition,
#    output load, derates, limits, each corner's RC pairing and SPEF, the
#    ORFS seed (flow/spec_check.tcl).
# Planted: a copy of each record with one value changed must fail (the
# block's records: in tests/test_block.sh, beside the run that wrote them).
cd "$(dirname "$0")/.." || exit 2
T=build/tests/spec; rm -rf $T; mkdir -p $T
run() { tclsh tests/specused.tcl "$@"; }
# planted NAME CMD...: the command must fail (exit non-zero, a FAIL line)
planted() {
    local name=$1; shift
    if out=$("$@" 2>&1); then echo "FAIL planted_spec_$name: not caught"
    elif echo "$out" | grep -q '^FAIL '; then echo "ok planted_spec_$name: $(echo "$out" | grep -m1 '^FAIL ' | cut -c6-)"
    else echo "FAIL planted_spec_$name: $(echo "$out" | tail -1)"; fi
}
need() { [ -s "$1" ] || { echo "FAIL spec_$2: no $1 (its test did not run or wrote nothing)"; return 1; }; }

# --- Liberty
corners=$(tclsh spec/get.tcl ci_corners)
run libset build/lib
for c in $corners; do
    need build/lib/batik__$c.lib lib_$c && run lib $c build/lib/batik__$c.lib
done
c1=${corners%% *}; L=build/lib/batik__$c1.lib
if [ -s $L ]; then
    sed 's/default_max_transition : [0-9.]*/default_max_transition : 1.6/' $L >$T/maxtran.lib
    planted lib_max_transition run lib $c1 $T/maxtran.lib
    sed 's/^\( *nom_voltage : \)[0-9.]*/\11.70/' $L >$T/vdd.lib
    planted lib_vdd run lib $c1 $T/vdd.lib
    sed '0,/index_1("/s/index_1("\([^,]*\), /index_1("/' $L >$T/points.lib
    planted lib_points run lib $c1 $T/points.lib
    mkdir -p $T/libset; cp build/lib/batik__*.lib $T/libset/; cp $L $T/libset/batik__ff_n40C_1v95.lib
    planted ci_corners_liberty run libset $T/libset
fi

# --- tolerances the tests judged by
R=build/tests/char/recheck.log
need $R tol_resim && { run recheck $R; sed 's/^# recheck tol .*/# recheck tol 0.11/' $R >$T/recheck.log; planted tol_resim run recheck $T/recheck.log; }
F=build/tests/func/last_run.txt
need $F func && { run func $F; sed 's/swing [0-9.]*,/swing 0.80,/' $F >$T/func.txt; planted tol_swing run func $T/func.txt
                  sed 's/corners ([^)]*)/corners (tt_025C_1v80)/' $F >$T/func1.txt; planted func_corners run func $T/func1.txt; }
D=build/dml_test/dml.tsv
need $D dml && { run dml $D; sed 's/ok = within [0-9.]* % VDD/ok = within 11 % VDD/' $D >$T/dml.tsv; planted tol_retention run dml $T/dml.tsv; }

# --- the routed block: the SDC it was routed and timed with, each corner's
# SPEF and its RC rules, each corner's Liberty, the ORFS seed
# (flow/spec_check.tcl; its planted records are cases of tests/test_block.sh)
res=build/block/results/sky130hd/batik_pcu/batik; sig=build/block/signoff/batik
need $res/6_final.sdc block && need $sig/sta_tt.log block_sta && tclsh flow/spec_check.tcl $res $sig

# --- the targets make bench judged its figures by (the committed reports)
for b in order char; do
    f=reports/${b}_bench.txt
    need $f bench_$b && { run bench $f; sed 's/^\(target: .* under \)[0-9.]*\( s\)/\1999\2/' $f >$T/${b}_bench.txt; planted bench_$b run bench $T/${b}_bench.txt; }
done

# --- the conditions bench/vs_hd.tcl simulated at (the committed reports/vs_hd.tsv)
f=reports/vs_hd.tsv
need $f vs_hd && { run vshd $f
    sed 's/^\(# conditions: .*, load \)[0-9.]*\( pF\)$/\10.01\2/' $f >$T/vs_hd_load.tsv; planted vs_hd_load run vshd $T/vs_hd_load.tsv
    sed 's/^\(# conditions: .*, input slew \)[0-9.]*\( ns\)/\10.1\2/' $f >$T/vs_hd_slew.tsv; planted vs_hd_slew run vshd $T/vs_hd_slew.tsv; }

# --- the CI time limit
lim=$(tclsh spec/get.tcl ci time_limit_s)
at=$(bash scripts/ci_time.sh "$lim"); run citime "$at"
case "$at" in ok*) echo "ok ci_time_at_limit_passes: $at" ;; *) echo "FAIL ci_time_at_limit_passes: $at" ;; esac
over=$(bash scripts/ci_time.sh $((lim + 1)))
case "$over" in FAIL*) echo "ok planted_spec_ci_time_over: $over" ;; *) echo "FAIL planted_spec_ci_time_over: not caught: $over" ;; esac
planted ci_time_limit run citime "ok ci_time: 10 s, limit $((lim + 60)) s"
exit 0
