#!/bin/sh
# tests/test_dml.sh -- DML dynamic-mode checks (issue 6), via char/dml.tcl:
#  - every DML cell: precharge margin found (finite) at tt_025C_1v80 and
#    ss_100C_1v60; retention within spec tol retention (10 % VDD) over the held evaluation phase at
#    ss_100C_1v60 and ss_100C_1v40;
#  - the keeper shown: char/dml.tcl also holds a copy of each cell with its
#    complementary network cut; for Type-A cells (output held high) the same
#    10 % judge must fail that copy within the 100 us hold at ss_100C_1v40 (it
#    is the retention judge's planted fault). Type-B copies (held low, pFET
#    leakage) drift less than 10 % in 100 us; their drift is only reported.
#    A copy off its rail at once has lost its precharge device too: a FAIL.
#  - planted fault tests/cases/dml/bad_dmlnand2b_1.spice (CLK and A swapped):
#    must be caught (no precharge width gives the right output for every vector).
# Env: NETLIST_DIR (default build/netlists), DML_JOBS (default 2), DML_ITERS (default 7).
# Prints ok/FAIL per line; exit 1 on any FAIL.
cd "$(dirname "$0")/.." || exit 2
out=build/dml_test
mkdir -p $out
t0=$(date +%s)
tclsh char/dml.tcl -jobs "${DML_JOBS:-2}" -iters "${DML_ITERS:-7}" -hold_us 100 -ed 0 \
    -fault tests/cases/dml/bad_dmlnand2b_1.spice:dmlnand2b_1 \
    -run $out/run -out $out/dml.tsv || { echo "FAIL char/dml.tcl did not run"; exit 1; }
t1=$(date +%s)
awk -F'\t' -v secs=$((t1 - t0)) '
/^#/ || $1 == "cell" { next }
{
    c = $1; k = $2
    if (c ~ /^fault_/) {
        if (k == "tt_025C_1v80" || k == "ss_100C_1v60") { fm[c] = fm[c] " " k "=" $5; if ($5 != "-") fcaught[c] = "no"; else if (!(c in fcaught)) fcaught[c] = "yes" }
        next
    }
    cells[c] = 1
    if (k == "tt_025C_1v80" || k == "ss_100C_1v60") {
        if ($5 == "-" || $5 + 0 <= 0) bad[c] = bad[c] " margin(" k ")=" $5
        else msg[c] = msg[c] " margin_" k "=" $5 "ps"
    }
    if (k == "ss_100C_1v60" || k == "ss_100C_1v40") {
        if ($9 != "yes") bad[c] = bad[c] " retention(" k ") dev=" $8 "mV"
        else msg[c] = msg[c] " ret_" k "=" $6 "ns/dev" $8 "mV"
    }
    if (k == "ss_100C_1v40") {
        if ($7 + 0 > $3 / 2 && $12 == "none") bad[c] = bad[c] " keeper-less copy NOT caught by the retention judge"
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
}' $out/dml.tsv
