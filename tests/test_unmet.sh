#!/bin/bash
# tests/test_unmet.sh -- reports/unmet.tsv, the one list of figures not yet
# met, is what the build measures now: scripts/report.tcl's table from
# build/ (widths from the routed cells, delay and energy from build/lib),
# scripts/unmet.tcl's rows from it, compared by tests/unmetcmp.tcl (every
# unmet figure listed, nothing listed that is met, values within 2 %).
# Planted: the list without one row, with a met figure added, with one
# measured value 3 % off, must each fail; the list itself must pass.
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
awk -F'\t' 'BEGIN{OFS="\t"} NR==2 {$3=$3*1.03} {print}' reports/unmet.tsv > $T/off.tsv
for p in less stale off; do
    if [ "$n" -eq 0 ] && [ $p != stale ]; then continue; fi
    if out=$(tclsh tests/unmetcmp.tcl $T/$p.tsv $T/unmet.tsv); then echo "FAIL planted_unmet_$p: not caught"
    else echo "ok planted_unmet_$p: $(echo "$out" | head -1)"; fi
done
