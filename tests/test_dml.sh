#!/bin/sh
# tests/test_dml.sh -- DML dynamic-mode checks (issue 6), via char/dml.tcl:
#  - every DML cell: precharge margin found (finite) at tt_025C_1v80,
#    ss_100C_1v60 and ss_100C_1v40 (every corner the retention test holds);
#    retention within spec tol retention (10 % VDD) over the held evaluation phase at
#    ss_100C_1v60 and ss_100C_1v40;
#  - the committed reports/dml.tsv is what the build measures now: each
#    delay, energy, glitch and input-capacitance figure of every cell at the
#    CI corners within spec tol regeneration (2 %; the glitch also within
#    1 mV, for glitches near zero) of this run's, its retention verdicts equal
#    (the margin bisection runs fewer halvings here: not compared); a copy
#    of the report with one cell's dynamic delay 1.5 x that tolerance off
#    must fail, and one 0.5 x off must pass;
#  - the keeper shown: char/dml.tcl also holds a copy of each cell with its
#    complementary network cut; for Type-A cells (output held high) the same
#    10 % judge must fail that copy within the 100 us hold at ss_100C_1v40 (it
#    is the retention judge's planted fault); a Type-A copy that holds within
#    it (dmlnor2a_1 on 0.36 um nFETs leaks too little) is a miss that
#    reports/unmet.tsv must list (scripts/unmet.tcl), else a FAIL. Type-B copies (held low, pFET
#    leakage) drift less than 10 % in 100 us; their drift is only reported.
#    A copy off its rail at once has lost its precharge device too: a FAIL.
#  - every figure type of the report against simulations made without it
#    (tests/dml_indep.tcl: the kit's hd Liberty, batik's own Liberty);
#  - planted fault tests/cases/dml/bad_dmlnand2b_1.spice (CLK and A swapped):
#    must be caught (no precharge width gives the right output for every vector).
# Env: NETLIST_DIR (default build/netlists), DML_JOBS (default 2), DML_ITERS (default 7).
# Prints ok/FAIL per line; exit 1 on any FAIL.
cd "$(dirname "$0")/.." || exit 2
out=build/dml_test
mkdir -p $out
t0=$(date +%s)
tclsh char/dml.tcl -jobs "${DML_JOBS:-2}" -iters "${DML_ITERS:-7}" -hold_us 100 -ed 1 \
    -fault tests/cases/dml/bad_dmlnand2b_1.spice:dmlnand2b_1 \
    -run $out/run -out $out/dml.tsv || { echo "FAIL char/dml.tcl did not run"; exit 1; }
t1=$(date +%s)
awk -F'\t' -v secs=$((t1 - t0)) '
FNR == 1 { f++ }
f == 1 { if (index($1, " keeper-less copy not caught") > 0) { split($1, w, " "); listed[w[1], "keeper"] = 1 } next }
/^#/ || $1 == "cell" { next }
{
    c = $1; k = $2
    if (c ~ /^fault_/) {
        if (k == "tt_025C_1v80" || k == "ss_100C_1v60") { fm[c] = fm[c] " " k "=" $5; if ($5 != "-") fcaught[c] = "no"; else if (!(c in fcaught)) fcaught[c] = "yes" }
        next
    }
    cells[c] = 1
    if (k == "tt_025C_1v80" || k == "ss_100C_1v60" || k == "ss_100C_1v40") {
        if ($5 == "-" || $5 + 0 <= 0) bad[c] = bad[c] " margin(" k ")=" $5
        else msg[c] = msg[c] " margin_" k "=" $5 "ps"
    }
    if (k == "ss_100C_1v60" || k == "ss_100C_1v40") {
        if ($9 != "yes") bad[c] = bad[c] " retention(" k ") dev=" $8 "mV"
        else msg[c] = msg[c] " ret_" k "=" $6 "ns/dev" $8 "mV"
    }
    if (k == "ss_100C_1v40") {
        if ($7 + 0 > $3 / 2 && $12 == "none") {
            # a listed miss (reports/unmet.tsv, scripts/unmet.tcl) is reported, not passed over
            if ((c, "keeper") in listed) msg[c] = msg[c] " keeper-less copy not caught (" $11 " mV in the hold): listed in reports/unmet.tsv"
            else bad[c] = bad[c] " keeper-less copy NOT caught by the retention judge (" $11 " mV in the hold), and not listed in reports/unmet.tsv"
        }
        else if ($12 != "none" && $12 + 0 < 1) bad[c] = bad[c] " keeper-less copy off its rail at once (" $12 " ns): it lost its precharge device"
        else msg[c] = msg[c] " nokeeper_dev" $11 "mV/fail" $12 "ns"
    }
}
END {
    n = 0; f = 0
    for (c in cells) {
        n++
        if (c in bad) { print "FAIL " c ":" bad[c]; f++ } else print "ok " c ":" msg[c]
    }
    for (c in fcaught) {
        if (fcaught[c] == "yes") print "ok " c " fault caught (no precharge width passes:" fm[c] ")"
        else { print "FAIL " c " fault NOT caught:" fm[c]; f++ }
    }
    if (!length(fcaught)) { print "FAIL planted fault missing from the report"; f++ }
    if (n == 0) { print "FAIL no DML cells"; f++ }
    print (f ? "FAIL" : "ok") " test_dml: " n " cells, " f " failures, " secs " s"
    exit (f ? 1 : 0)
}' reports/unmet.tsv $out/dml.tsv
rc=$?
# the committed report against this run
tol=$(tclsh spec/get.tcl tol regeneration)
cmpdml() {  # cmpdml COMMITTED FRESH -> exit 1 and a line per difference
    awk -F'\t' -v tol="$tol" '
    FNR == 1 { f++ }
    /^#/ { next }
    $1 == "cell" { for (i = 1; i <= NF; i++) col[f, $i] = i; next }
    f == 1 { A[$1 "\t" $2] = $0; next }
    $1 !~ /^fault_/ {
        k = $1 "\t" $2; n++
        if (!(k in A)) { print "NOT IN REPORT: " $1 " " $2; bad++; next }
        split(A[k], a, "\t")
        m = split("retention_ok dyn_delay_ps dyn_energy_fj dyn_clk_energy_fj static_delay_ps static_energy_fj hd_delay_ps hd_energy_fj hd_delay_eval_ps dyn_glitch_mv static_cin_ff hd_cin_ff", cs, " ")
        for (j = 1; j <= m; j++) {
            c = cs[j]
            if (!((1, c) in col) || !((2, c) in col)) { print "NO COLUMN: " c; bad++; continue }
            x = a[col[1, c]]; y = $col[2, c]
            if (x == y) continue
            if (x !~ /^[-0-9.]+$/ || y !~ /^[-0-9.]+$/ || x == "-" || y == "-") { print "DIFFERS: " $1 " " $2 " " c " report " x ", now " y; bad++; continue }
            d = x - y; if (d < 0) d = -d
            mx = (x > y ? x : y); if (mx < 0) mx = -mx
            if (d > tol * mx && d > (c == "dyn_glitch_mv" ? 1 : 0)) { print "DIFFERS: " $1 " " $2 " " c " report " x ", now " y; bad++ }
        }
    }
    END { if (!n) { print "NO ROWS"; bad++ } if (bad) exit 1; print "SAME " n " rows" }' "$1" "$2"
}
if [ ! -f reports/dml.tsv ]; then echo "FAIL dml_report: no reports/dml.tsv (make dml)"; rc=1
elif res=$(cmpdml reports/dml.tsv $out/dml.tsv); then echo "ok dml_report_current: $res"
else echo "FAIL dml_report_current: $(echo "$res" | head -3 | tr '\n' ';') (make dml, then commit reports/)"; rc=1; fi
# planted copies of the report: the first cell's tt dynamic delay off by
# 1.5 x and 0.5 x the tolerance
plant() {
    awk -F'\t' -v f="$1" 'BEGIN { OFS = "\t" } /^#/ { print; next } $1 == "cell" { for (i = 1; i <= NF; i++) if ($i == "dyn_delay_ps") c = i; print; next }
        !d && $2 == "tt_025C_1v80" && $c ~ /^[0-9.]+$/ { $c = sprintf("%.1f", $c * f); d = 1 } { print }' $out/dml.tsv
}
plant "$(echo "1 + 1.5 * $tol" | bc -l)" > $out/dml_off.tsv
plant "$(echo "1 + 0.5 * $tol" | bc -l)" > $out/dml_near.tsv
if out2=$(cmpdml $out/dml_off.tsv $out/dml.tsv); then echo "FAIL planted_dml_report_off: a dynamic delay 1.5 x tol off not caught"; rc=1
else echo "ok planted_dml_report_off: $(echo "$out2" | head -1)"; fi
if out2=$(cmpdml $out/dml_near.tsv $out/dml.tsv); then echo "ok planted_dml_report_near: 0.5 x tol off passes ($out2)"
else echo "FAIL planted_dml_report_near: $(echo "$out2" | head -1)"; rc=1; fi
grep -v "dmlnor2a_1" $out/dml.tsv > $out/dml_less.tsv
if out2=$(cmpdml $out/dml_less.tsv $out/dml.tsv); then echo "FAIL planted_dml_report_less: a report without a cell read as current"; rc=1
else echo "ok planted_dml_report_less: $(echo "$out2" | head -1)"; fi
# every figure type against a simulation made without char/dml.tcl: the kit's
# hd Liberty and batik's own Liberty (tests/dml_indep.tcl); planted copies
# with a Type-A cell's evaluating-edge hd delay taken from the other edge, a
# dynamic delay doubled and an input capacitance halved must each fail
BLIB=${BATIK_LIB:-build/lib/batik__tt_025C_1v80.lib}
if res=$(tclsh tests/dml_indep.tcl $out/dml.tsv $BLIB); then echo "ok dml_independent: $(echo "$res" | grep -c '^ok ') figures within the tolerance"
else echo "$res" | grep '^FAIL'; rc=1; fi
edit() {  # edit CELL COLUMN AWK-EXPRESSION-OF-x-AND-ROW > copy
    awk -F'\t' -v c="$1" -v col="$2" -v e="$3" 'BEGIN { OFS = "\t" } /^#/ { print; next }
        $1 == "cell" { for (i = 1; i <= NF; i++) k[$i] = i; print; next }
        $1 == c && $2 == "tt_025C_1v80" { $k[col] = (e == "other" ? $k["hd_delay_ps"] : e == "double" ? $k[col] * 2 : $k[col] / 2) } { print }' $out/dml.tsv
}
for p in "dmlnor2a_1 hd_delay_eval_ps other" "dmlnand2b_1 dyn_delay_ps double" "dmlxor2a_1 static_cin_ff half"; do
    set -- $p
    edit $1 $2 $3 > $out/indep_$2.tsv
    if tclsh tests/dml_indep.tcl $out/indep_$2.tsv $BLIB > $out/indep_$2.out; then echo "FAIL planted_dml_independent_$2: $1's $2 ($3) passed"; rc=1
    else echo "ok planted_dml_independent_$2: $(grep -m1 "^FAIL $1 $2" $out/indep_$2.out)"; fi
done
exit $rc
