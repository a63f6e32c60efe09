#!/bin/bash
# tests/test_dml_sizing.sh -- the DML sizing study (reports/dml_sizing.tsv,
# make dml-sizing) and the library: every DML cell of the library has
# exactly one chosen point (the report is not re-run here: make dml-sizing
# builds and simulates some 40 points), and its schematic's output-stage widths are that
# point's (char/dml_sizing.tcl check); the report's goals line states
# spec/batik.tcl's dml_goals. Planted: a copy of the report with one cell's
# choice moved to another of its points, one with a cell's choice removed,
# and a missing report must each fail.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/dml_sizing; rm -rf $T; mkdir -p $T
R=reports/dml_sizing.tsv
[ -f $R ] || { echo "FAIL dml_sizing_report: no $R (make dml-sizing)"; exit 0; }
out=$(tclsh char/dml_sizing.tcl check $R); rc=$?
echo "$out"
[ $rc -eq 0 ] || echo "FAIL dml_sizing_check: exit $rc"
# the goals line against the spec
g=$(grep '^# goals' $R)
for k in width_extra dyn_ratio static_ratio; do
    v=$(tclsh spec/get.tcl dml_goals $k)
    case $k in
        width_extra) pat="hd + $v sites" ;;
        dyn_ratio) pat="dynamic <= $v x" ;;
        static_ratio) pat="static <= $v x" ;;
    esac
    case "$g" in *"$pat"*) echo "ok spec_dml_goals_$k: report says '$pat'" ;; *) echo "FAIL spec_dml_goals_$k: report's goals line lacks '$pat'" ;; esac
done
# planted: the first chosen row's mark moved to the next point of the same cell
awk -F'\t' 'BEGIN { OFS = "\t" } /^#/ || $1 == "topology" { print; next }
    { n++; L[n] = $0; C[n] = $2 }
    END { for (i = 1; i <= n; i++) { split(L[i], f, "\t"); if (f[length(f)] == "yes" && !m) { for (j = i + 1; j <= n; j++) if (C[j] == C[i]) break
              if (j <= n) { m = i; t = j } } }
          for (i = 1; i <= n; i++) { k = split(L[i], f, "\t"); if (i == m) f[k] = "-"; if (i == t) f[k] = "yes"; s = f[1]; for (x = 2; x <= k; x++) s = s OFS f[x]; print s } }' $R > $T/moved.tsv
if cmp -s $R $T/moved.tsv; then echo "FAIL planted_dml_sizing_moved: could not plant"
elif tclsh char/dml_sizing.tcl check $T/moved.tsv > $T/moved.out; then echo "FAIL planted_dml_sizing_moved: a cell built at another point than the chosen one passed"
else echo "ok planted_dml_sizing_moved: $(grep -m1 FAIL $T/moved.out)"; fi
awk -F'\t' 'BEGIN { OFS = "\t" } !/^#/ && $NF == "yes" && !d { $NF = "-"; d = 1 } { print }' $R > $T/none.tsv
if cmp -s $R $T/none.tsv; then echo "FAIL planted_dml_sizing_unchosen: could not plant"
elif tclsh char/dml_sizing.tcl check $T/none.tsv > $T/none.out; then echo "FAIL planted_dml_sizing_unchosen: a cell with no chosen point passed"
else echo "ok planted_dml_sizing_unchosen: $(grep -m1 'chosen points' $T/none.out)"; fi
if tclsh char/dml_sizing.tcl check $T/no_such.tsv > /dev/null 2>&1; then echo "FAIL planted_dml_sizing_missing: a missing report passed"
else echo "ok planted_dml_sizing_missing: a missing report fails"; fi
