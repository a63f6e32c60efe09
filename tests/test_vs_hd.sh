#!/bin/bash
# tests/test_vs_hd.sh -- bench/vs_hd.tcl (make bench, reports/vs_hd.tsv) on
# inv_1 only, cheap (a few Magic and ngspice runs):
#  - hd inv_1 beside hd inv_1 (-left hd: the same cell on both sides, each
#    extracted from the kit's GDS and simulated on its own): every delay and
#    energy ratio 1.000 within 0.5 %;
#  - planted: batik inv_1 (build/cells/inv_1, make cells) with its load
#    doubled (the spec's vs_hd load added at its output by a deliberate test
#    bug, tests/cases/vs_hd/load_doubled.patch, applied to a copy of
#    bench/vs_hd.tcl) beside hd inv_1: the worst-arc delay ratio must exceed
#    the spec's delay_ratio limit, i.e. the bench sees a difference; a patch
#    that no longer applies is a FAIL;
#  - planted: gt1_1 beside nor2b_1 with a wrong pin map
#    (tests/cases/vs_hd/bad_pinmap.tsv): the run must stop at the truth table.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/vs_hd; rm -rf $T; mkdir -p $T
lim=$(tclsh spec/get.tcl vs_hd delay_ratio)
loadff=$(awk -v l="$(tclsh spec/get.tcl vs_hd load)" 'BEGIN {printf "%g", l * 1000}')
ROOT=$PWD

# ratios of a report: "arc delay_ratio energy_ratio" per row (energy "-" kept)
rows() { awk -F'\t' '!/^#/ && $1 != "cell" {print $3 "\t" $6 "\t" $9}' "$1"; }

# 1. hd against itself
if tclsh bench/vs_hd.tcl -cells inv_1 -left hd -run $T/self -out $T/self.tsv > $T/self.log 2>&1; then
    n=$(rows $T/self.tsv | wc -l)
    bad=$(rows $T/self.tsv | awk -F'\t' '{for (i = 2; i <= 3; i++) if ($i != "-" && ($i < 0.995 || $i > 1.005)) print $1 ": " $i}')
    nr=$(rows $T/self.tsv | awk -F'\t' '$3 != "-"' | wc -l)
    if [ "$n" -lt 3 ] || [ "$nr" -lt 2 ]; then echo "FAIL vs_hd_self: only $n rows, $nr energy ratios in $T/self.tsv"
    elif [ -n "$bad" ]; then echo "FAIL vs_hd_self: hd inv_1 beside itself off 1.000 by more than 0.5 %: $(echo $bad)"
    else echo "ok vs_hd_self: hd inv_1 beside itself, $n rows, every ratio 1.000 within 0.5 % ($(rows $T/self.tsv | awk -F'\t' '$1 == "worst" {print "worst: delay " $2 ", energy " $3}'))"; fi
else echo "FAIL vs_hd_self: bench/vs_hd.tcl: $(tail -1 $T/self.log)"; fi

# 2. planted: batik inv_1 with its load doubled (a patched copy of the bench;
# char/ linked, so the copy finds the project root as the bench does)
C=$T/copy; mkdir -p $C/bench; cp bench/vs_hd.tcl $C/bench/; ln -s $ROOT/char $C/char
if [ ! -f build/cells/inv_1/batik__inv_1.gds ]; then
    echo "FAIL planted_vs_hd_load: no build/cells/inv_1/batik__inv_1.gds (make cells)"
elif ! patch -s --fuzz=0 -p1 -d $C < tests/cases/vs_hd/load_doubled.patch > $T/patch.log 2>&1; then
    echo "FAIL planted_vs_hd_load: tests/cases/vs_hd/load_doubled.patch does not apply to bench/vs_hd.tcl ($(head -1 $T/patch.log))"
elif tclsh $C/bench/vs_hd.tcl -cells inv_1 -run $T/plant -out $T/plant.tsv > $T/plant.log 2>&1; then
    w=$(rows $T/plant.tsv | awk -F'\t' '$1 == "worst" {print $2}')
    if [ -n "$w" ] && awk -v w="$w" -v l="$lim" 'BEGIN {exit !(w > l)}'; then
        echo "ok planted_vs_hd_load: batik inv_1 with ${loadff} fF more at its output: worst delay ratio $w > $lim"
    else echo "FAIL planted_vs_hd_load: worst delay ratio '$w' with the load doubled, not above $lim"; fi
else echo "FAIL planted_vs_hd_load: bench/vs_hd.tcl: $(tail -1 $T/plant.log)"; fi

# 3. planted: a wrong pin map
if tclsh bench/vs_hd.tcl -cells gt1_1 -left hd -table tests/cases/vs_hd/bad_pinmap.tsv -run $T/map -out $T/map.tsv > $T/map.log 2>&1; then
    echo "FAIL planted_vs_hd_pinmap: a wrong pin map was not caught"
elif grep -q 'TRUTH TABLE MISMATCH' $T/map.log; then
    echo "ok planted_vs_hd_pinmap: $(grep -m1 'TRUTH TABLE MISMATCH' $T/map.log | cut -c1-160)"
else echo "FAIL planted_vs_hd_pinmap: stopped, but not at the truth table: $(tail -1 $T/map.log)"; fi
