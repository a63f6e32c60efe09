#!/bin/bash
# tests/test_unmet.sh -- reports/unmet.tsv, the one list of figures not yet
# met, is what the build measures now: scripts/report.tcl's table from
# build/ (widths from the routed cells, delay and energy from build/lib),
# scripts/unmet.tcl's rows from it, compared by tests/unmetcmp.tcl (every
# unmet figure listed, nothing listed that is met, values within spec/batik.tcl's
# tol regeneration, 2 %).
# The targets of make bench come from the committed reports/order_bench.txt
# and reports/char_bench.txt (scripts/unmet.tcl reads their target lines).
# Planted: the list without one row, with a met figure added, with one
# measured value 1.5 x the spec's regeneration tolerance off (3 %), and one
# 0.5 x inside it (must pass), must each be judged so; the list itself must pass. A bench
# report whose target is missed (ordering 99.9 s, char 9999.9 s) must give a
# row of issue 16 that the committed list lacks (or lists with another
# measured value, when the target is missed now); a bench report without its
# target line must stop scripts/unmet.tcl.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/unmet; rm -rf $T; mkdir -p $T
tclsh scripts/report.tcl > $T/cells.tsv 2>$T/report.err || { echo "FAIL unmet: scripts/report.tcl: $(tail -1 $T/report.err)"; exit 0; }
tclsh scripts/unmet.tcl $T/cells.tsv > $T/unmet.tsv || { echo "FAIL unmet: scripts/unmet.tcl"; exit 0; }
[ -f reports/unmet.tsv ] || { echo "FAIL unmet_list: no reports/unmet.tsv (make report)"; exit 0; }
out=$(tclsh tests/unmetcmp.tcl reports/unmet.tsv $T/unmet.tsv) \
    && echo "ok unmet_list_current: $out" || echo "FAIL unmet_list_current: $(echo "$out" | head -3 | tr '\n' ';') (make report, then commit reports/)"
n=$(($(wc -l < $T/unmet.tsv) - 1))
# planted copies of the list
head -1 reports/unmet.tsv > $T/less.tsv; tail -n +3 reports/unmet.tsv >> $T/less.tsv
cp reports/unmet.tsv $T/stale.tsv; printf 'xor3_1 width (sites)\t<= 19 (hd xor3_1)\t16\t22\n' >> $T/stale.tsv
# one figure (not a width: widths compare exactly) 1.5 x the tolerance off
# must fail, 0.5 x off must pass
tol=$(tclsh spec/get.tcl tol regeneration)
scale() { awk -F'\t' -v f="$1" 'BEGIN{OFS="\t"} NR > 1 && !d && $1 !~ /\(sites\)/ {$3 = $3 * f; d = 1} {print}' reports/unmet.tsv; }
scale "$(echo "1 + 1.5 * $tol" | bc -l)" > $T/off.tsv
scale "$(echo "1 + 0.5 * $tol" | bc -l)" > $T/near.tsv
if [ "$n" -gt 0 ]; then
    out=$(tclsh tests/unmetcmp.tcl $T/near.tsv $T/unmet.tsv) && echo "ok unmet_within_tolerance_passes: one value 0.5 x tol ($tol) off" \
        || echo "FAIL unmet_within_tolerance_passes: $(echo "$out" | head -1)"
fi
for p in less stale off; do
    if [ "$n" -eq 0 ] && [ $p != stale ]; then continue; fi
    if out=$(tclsh tests/unmetcmp.tcl $T/$p.tsv $T/unmet.tsv); then echo "FAIL planted_unmet_$p: not caught"
    else echo "ok planted_unmet_$p: $(echo "$out" | head -1)"; fi
done
# planted bench reports
sed 's/^\(target: .*\): [0-9.]* s (exact [01]), .*$/\1: 99.900 s (exact 1), not met/' reports/order_bench.txt > $T/order_slow.txt
sed 's/^\(target: .*\): [0-9.]* s, .*$/\1: 9999.9 s, not met/' reports/char_bench.txt > $T/char_slow.txt
for b in order char; do
    case $b in order) fig='ordering time of '; m=99.900 ;; char) fig='char wall time, '; m=9999.9 ;; esac
    if ! grep -q "^target: .*: $m s" $T/${b}_slow.txt; then echo "FAIL planted_unmet_${b}_bench: could not plant (no target line in reports/${b}_bench.txt?)"; continue; fi
    if ! tclsh scripts/unmet.tcl $T/cells.tsv -$b $T/${b}_slow.txt > $T/${b}_slow.tsv 2>$T/${b}_slow.err; then
        echo "FAIL planted_unmet_${b}_bench: scripts/unmet.tcl: $(head -1 $T/${b}_slow.err)"; continue
    fi
    row=$(awk -F'\t' -v f="$fig" -v m=$m 'index($1, f) == 1 && $3 == m && $4 == 16' $T/${b}_slow.tsv)
    if [ -z "$row" ]; then echo "FAIL planted_unmet_${b}_bench: a missed target gave no row of issue 16"
    elif out=$(tclsh tests/unmetcmp.tcl reports/unmet.tsv $T/${b}_slow.tsv) || ! echo "$out" | grep -Eq "^(NOT LISTED|MEASURED): $fig"; then
        echo "FAIL planted_unmet_${b}_bench: the committed list is not found lacking the row"
    else echo "ok planted_unmet_${b}_bench: $(echo "$out" | grep -Em1 "^(NOT LISTED|MEASURED): $fig")"; fi
    grep -v '^target:' reports/${b}_bench.txt > $T/${b}_none.txt
    if tclsh scripts/unmet.tcl $T/cells.tsv -$b $T/${b}_none.txt > /dev/null 2>$T/${b}_none.err; then
        echo "FAIL planted_unmet_${b}_no_target: a report without its target line was read as met"
    else echo "ok planted_unmet_${b}_no_target: $(head -1 $T/${b}_none.err)"; fi
done
