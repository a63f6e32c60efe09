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
# The cells of bench/vs_hd.tsv take delay and energy from the committed
# reports/vs_hd.tsv (bench/vs_hd.tcl): planted, a met ratio raised over the
# spec's limit must give a row of issue 17 that the committed list lacks; a
# missing report, or one without a cell's "worst" row, must stop
# scripts/unmet.tcl.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/unmet; rm -rf $T; mkdir -p $T
# row_verdict NAME WANT ROW WHAT -- a planted input just past its limit must
# give its row (WANT row), one just inside it none (WANT none)
row_verdict() {
    if [ "$2" = row ] && [ -z "$3" ]; then echo "FAIL $1: $4 gave no row"
    elif [ "$2" = none ] && [ -n "$3" ]; then echo "FAIL $1: $4 gave a row: $3"
    else echo "ok $1: $4: ${3:-no row}"; fi
}
# must_stop NAME WHAT ARG... -- scripts/unmet.tcl on $T/cells.tsv with ARGs
# (a missing or incomplete input) must stop, not read WHAT as met
must_stop() {
    local n=$1 what=$2; shift 2
    if tclsh scripts/unmet.tcl $T/cells.tsv "$@" > /dev/null 2>$T/$n.err; then echo "FAIL $n: $what was read as met"
    else echo "ok $n: $(head -1 $T/$n.err)"; fi
}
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
# planted vs_hd reports
V=reports/vs_hd.tsv
if [ ! -f $V ]; then echo "FAIL unmet_vs_hd: no $V (make bench)"; exit 0; fi
lim=$(tclsh spec/get.tcl vs_hd delay_ratio)
# the first cell whose worst delay ratio is met now, raised to limit + 0.1
c=$(awk -F'\t' -v l="$lim" '!/^#/ && $3 == "worst" && $6 <= l {print $1; exit}' $V)
if [ -z "$c" ]; then echo "ok planted_unmet_vs_hd_over: no cell of $V meets the delay limit $lim to raise (nothing to plant)"
else
    m=$(awk -v l="$lim" 'BEGIN {printf "%.3f", l + 0.1}')
    awk -F'\t' -v c="$c" -v m="$m" 'BEGIN{OFS="\t"} !/^#/ && $1 == c && $3 == "worst" {$6 = m} {print}' $V > $T/vshd_over.tsv
    if ! tclsh scripts/unmet.tcl $T/cells.tsv -vshd $T/vshd_over.tsv > $T/vshd_over.out 2>$T/vshd_over.err; then
        echo "FAIL planted_unmet_vs_hd_over: scripts/unmet.tcl: $(head -1 $T/vshd_over.err)"
    elif ! awk -F'\t' -v f="$c delay ratio to hd" -v m="$m" 'index($1, f) == 1 && $3 == m && $4 == 17 {x = 1} END {exit !x}' $T/vshd_over.out; then
        echo "FAIL planted_unmet_vs_hd_over: $c's delay ratio $m (limit $lim) gave no row of issue 17"
    elif out=$(tclsh tests/unmetcmp.tcl reports/unmet.tsv $T/vshd_over.out) || ! echo "$out" | grep -q "^NOT LISTED: $c delay ratio"; then
        echo "FAIL planted_unmet_vs_hd_over: the committed list is not found lacking the row"
    else echo "ok planted_unmet_vs_hd_over: $(echo "$out" | grep -m1 "^NOT LISTED: $c delay ratio")"; fi
fi
must_stop planted_unmet_vs_hd_missing "no reports/vs_hd.tsv" -vshd $T/no_such_vs_hd.tsv
# the generality table's issue column (the issue a failing case is listed
# under): one case without its number, or no table, must stop it
awk -F'\t' 'BEGIN{OFS="\t"} NR==2 {$NF=""} {print}' tests/cases/generality/cases.tsv > $T/cases_noissue.tsv
must_stop planted_unmet_cases_issue_missing "a generality case without its issue number" -cases $T/cases_noissue.tsv
must_stop planted_unmet_cases_missing "no generality case table" -cases $T/no_such_cases.tsv
# a passing generality case made to fail gives its row under its own issue:
# a21oi_1 (issue 30) and mux4_1 (issue 32), each alone
for k in a21oi_1:30 mux4_1:32; do
    c=${k%:*}; want=${k#*:}
    awk -F'\t' -v c=$c 'BEGIN{OFS="\t"} NR > 1 && $1 == c {$NF="drc planted"} {print}' reports/generality.tsv > $T/gen_$c.tsv
    got=$(tclsh scripts/unmet.tcl $T/cells.tsv -generality $T/gen_$c.tsv 2>/dev/null | grep -F "generality case $c fails")
    if [ "$(printf '%s' "$got" | awk -F'\t' '{print $4}')" = "$want" ]; then echo "ok planted_unmet_generality_$c: row under issue $want"
    else echo "FAIL planted_unmet_generality_$c: want a row under issue $want, got '${got:-no row}'"; fi
done
c=$(tail -n +2 bench/vs_hd.tsv | awk -F'\t' '!/^#/ && $1 != "cell" && NF {print $1}' | tail -1)
awk -F'\t' -v c="$c" '!($1 == c && $3 == "worst")' $V > $T/vshd_less.tsv
must_stop planted_unmet_vs_hd_cell_missing "$V without $c's worst row" -vshd $T/vshd_less.tsv
# reports/width.tsv (scripts/width.tcl) is what the build measures now,
# exactly; its total stays below spec density total_sites_below. Planted: a
# copy with one cell a site wider, and one whose total reaches the limit,
# must each fail; a route.txt without its width lines must stop width.tcl.
W=reports/width.tsv
if [ ! -f $W ]; then echo "FAIL width_report: no $W (make report)"
elif ! tclsh scripts/width.tcl > $T/width.tsv 2>$T/width.err; then echo "FAIL width_report: scripts/width.tcl: $(head -1 $T/width.err)"
else
    cmp -s $W $T/width.tsv && echo "ok width_report_current: $(($(wc -l < $W) - 2)) cells" \
        || echo "FAIL width_report_current: $(diff $W $T/width.tsv | head -2 | tr '\n' ';') (make report, then commit reports/)"
    awk -F'\t' 'BEGIN{OFS="\t"} NR == 2 {$12 = $12 + 1} {print}' $W > $T/width_wider.tsv
    cmp -s $T/width_wider.tsv $T/width.tsv && echo "FAIL planted_width_wider: not caught" || echo "ok planted_width_wider: a cell one site wider differs"
    lim=$(tclsh spec/get.tcl density total_sites_below)
    total() { awk -F'\t' '$1 == "total" {print $12}' "$1"; }
    t=$(total $W)
    [ -n "$t" ] && [ "$t" -lt "$lim" ] && echo "ok width_total: $t sites < $lim" || echo "FAIL width_total: ${t:-none} sites, limit below $lim"
    awk -F'\t' -v l="$lim" 'BEGIN{OFS="\t"} $1 == "total" {$12 = l} {print}' $W > $T/width_total.tsv
    t=$(total $T/width_total.tsv); [ "$t" -lt "$lim" ] && echo "FAIL planted_width_total: $t read as below $lim" || echo "ok planted_width_total: $t is not below $lim"
    mkdir -p $T/cells/inv_1; grep -v '^width ' build/cells/inv_1/batik__inv_1.route.txt > $T/cells/inv_1/batik__inv_1.route.txt
    if tclsh scripts/width.tcl $T/cells > /dev/null 2>$T/width_none.err; then echo "FAIL planted_width_no_lines: read as measured"
    else echo "ok planted_width_no_lines: $(grep -m1 inv_1 $T/width_none.err)"; fi
fi
# ---- the DML goals (spec dml_goals, issue 31): a planted copy of each input
# (each term: dynamic and static delay, chain delay and energy, width) just
# past the limit gives the row, one just inside gives none; a missing
# report, cell or VDD row stops scripts/unmet.tcl
D=reports/dml.tsv
if [ ! -f $D ]; then echo "FAIL unmet_dml: no $D (make dml)"; else
    c=$(awk -F'\t' '!/^#/ && $1 ~ /^dml/ && $2 == "tt_025C_1v80" {print $1; exit}' $D)
    # the first DML cell at tt: its dynamic (then static) delay set to hd x (limit +- 0.02)
    for term in dyn:dyn_ratio:"dynamic evaluation delay" static:static_ratio:"static delay"; do
      fld=${term%%:*}; rest=${term#*:}; key=${rest%%:*}; what=${rest#*:}
      dlim=$(tclsh spec/get.tcl dml_goals $key)
      for side in over under; do
        r=$(awk -v l="$dlim" -v s=$side 'BEGIN { printf "%.3f", (s == "over" ? l + 0.02 : l - 0.02) }')
        awk -F'\t' -v c="$c" -v r="$r" -v col="${fld}_delay_ps" 'BEGIN { OFS = "\t" }
            /^#/ { print; next } $1 == "cell" { for (i = 1; i <= NF; i++) k[$i] = i; print; next }
            $1 == c && $2 == "tt_025C_1v80" { $k[col] = sprintf("%.2f", $k["hd_delay_ps"] * r) } { print }' $D > $T/dml_${fld}_$side.tsv
        if ! tclsh scripts/unmet.tcl $T/cells.tsv -dml $T/dml_${fld}_$side.tsv > $T/dml_${fld}_$side.out 2>$T/dml_${fld}_$side.err; then
            echo "FAIL planted_unmet_dml_${fld}_$side: scripts/unmet.tcl: $(head -1 $T/dml_${fld}_$side.err)"; continue
        fi
        row=$(awk -F'\t' -v f="$c $what /" 'index($1, f) == 1 && $4 == 31' $T/dml_${fld}_$side.out)
        row_verdict planted_unmet_dml_${fld}_$side $([ $side = over ] && echo row || echo none) "$row" "$c $fld at $r x hd"
      done
    done
    grep -v "^$c	" $D > $T/dml_less.tsv
    must_stop planted_unmet_dml_cell_missing "$D without $c" -dml $T/dml_less.tsv
    must_stop planted_unmet_dml_missing "no $D" -dml $T/no_such_dml.tsv
fi
C=reports/chain.md
if [ ! -f $C ]; then echo "FAIL unmet_chain: no $C (make chain)"; else
    v=$(tclsh spec/get.tcl dml_goals chain_vdd | awk '{print $1}')
    # the dml dynamic ratio at the first chain VDD, in the Delay table (column
    # 5) and then the Energy table (column 4), set to limit +- 0.01
    for term in delay:chain_dyn_ratio:5:"## Delay" energy:chain_energy_ratio:4:"## Energy per operation"; do
      fig=${term%%:*}; rest=${term#*:}; key=${rest%%:*}; rest=${rest#*:}; col=${rest%%:*}; sec=${rest#*:}
      clim=$(tclsh spec/get.tcl dml_goals $key)
      for side in over under; do
        r=$(awk -v l="$clim" -v s=$side 'BEGIN { printf "%.2f", (s == "over" ? l + 0.01 : l - 0.01) }')
        awk -v v="$v" -v r="$r" -v col=$col -v want="$sec" 'BEGIN { FS = OFS = "|" } /^## / { sec = (index($0, want) == 1) } sec && $2 ~ "^ *" v " *$" { sub(/\([0-9.]+\)/, "(" r ")", $col) } { print }' $C > $T/chain_${fig}_$side.md
        # the plant took: the section's row at VDD v now shows the ratio r
        got=$(awk -v v="$v" -v col=$col -v want="$sec" 'BEGIN { FS = "|" } /^## / { sec = (index($0, want) == 1) } sec && $2 ~ "^ *" v " *$" { if (match($col, /\([0-9.]+\)/)) print substr($col, RSTART + 1, RLENGTH - 2) }' $T/chain_${fig}_$side.md)
        if [ "$got" != "$r" ]; then echo "FAIL planted_unmet_chain_${fig}_$side: could not plant ratio $r at $v V (found '$got'; table layout changed?)"; continue; fi
        if ! tclsh scripts/unmet.tcl $T/cells.tsv -chain $T/chain_${fig}_$side.md > $T/chain_${fig}_$side.out 2>$T/chain_${fig}_$side.err; then
            echo "FAIL planted_unmet_chain_${fig}_$side: scripts/unmet.tcl: $(head -1 $T/chain_${fig}_$side.err)"; continue
        fi
        row=$(awk -F'\t' -v f="chain dml dynamic $fig / all-hd static at VDD $v V" -v r="$r" 'index($1, f) == 1 && $3 == r' $T/chain_${fig}_$side.out)
        row_verdict planted_unmet_chain_${fig}_$side $([ $side = over ] && echo row || echo none) "$row" "ratio $r at $v V"
      done
    done
    grep -v "^| $v |" $C > $T/chain_novdd.md
    must_stop planted_unmet_chain_vdd_missing "a chain report without VDD $v" -chain $T/chain_novdd.md
    must_stop planted_unmet_chain_missing "no $C" -chain $T/no_such_chain.md
fi
# the DML width goal: a DML cell set to hd + width_extra sites gives no goal
# row, to one site more gives it
we=$(tclsh spec/get.tcl dml_goals width_extra)
for side in at over; do
    awk -F'\t' -v we="$we" -v s=$side 'BEGIN { OFS = "\t" } NR == 1 { for (i = 1; i <= NF; i++) k[$i] = i; print; next }
        !d && $1 ~ /^dml/ { $k["sites"] = $k["hd_sites"] + we + (s == "over"); c = $1; d = 1 } { print }' $T/cells.tsv > $T/cells_w$side.tsv
    c=$(awk -F'\t' 'NR > 1 && $1 ~ /^dml/ {print $1; exit}' $T/cells.tsv)
    tclsh scripts/unmet.tcl $T/cells_w$side.tsv > $T/w$side.out 2>$T/w$side.err || { echo "FAIL planted_unmet_dml_width_$side: $(head -1 $T/w$side.err)"; continue; }
    row=$(awk -F'\t' -v c="$c" '$1 == c " width, DML goal (sites)"' $T/w$side.out)
    if [ $side = over ]; then want=row; n=$((we + 1)); else want=none; n=$we; fi
    row_verdict planted_unmet_dml_width_$side $want "$row" "$c at hd + $n sites"
done
# leakage (tests/test_libtruth.tcl's ss >= tt, listed when missed): a copy of
# lib/ with inv_1's ss cell_leakage_power set to 0.99 x its tt one gives the
# row, 1.0 x gives none
mkdir -p $T/lib_at $T/lib_below
tl=$(awk '/cell \("batik__inv_1"\)/ {c = 1} c && /cell_leakage_power/ {gsub(/[;[:space:]]/, "", $3); print $3; exit}' lib/batik__tt_025C_1v80.lib)
for side in at below; do
    f=$( [ $side = at ] && echo 1.0 || echo 0.99 )
    cp lib/batik__tt_025C_1v80.lib $T/lib_$side/
    awk -v t="$tl" -v f="$f" '/cell \("batik__inv_1"\)/ {c = 1} c && /cell_leakage_power/ && !d {sub(/: [0-9.eE+-]+;/, ": " sprintf("%.7f", t * f) ";"); d = 1} {print}' lib/batik__ss_100C_1v60.lib > $T/lib_$side/batik__ss_100C_1v60.lib
    tclsh scripts/unmet.tcl $T/cells.tsv -libdir $T/lib_$side > $T/leak_$side.out 2>$T/leak_$side.err || { echo "FAIL planted_unmet_leakage_$side: $(head -1 $T/leak_$side.err)"; continue; }
    row=$(grep '^inv_1 leakage ss_100C_1v60 below tt_025C_1v80' $T/leak_$side.out)
    if [ -z "$tl" ]; then echo "FAIL planted_unmet_leakage_$side: no inv_1 cell_leakage_power in lib/"
    else row_verdict planted_unmet_leakage_$side $([ $side = below ] && echo row || echo none) "$row" "inv_1 ss at $f x tt"; fi
done
