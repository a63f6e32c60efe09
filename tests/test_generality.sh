#!/bin/bash
# tests/test_generality.sh -- batik on schematics it has never seen
# (tests/cases/generality/, cases.tsv): functions the library does not hold,
# at least half with 0.36 um nFETs, at least two in M-card form with '+'
# continuation lines. `make test` builds them (make generality-cells); here
# scripts/generality.sh gives each DRC, LVS and the post-extraction functional
# proof at tt and ss and writes build/tests/generality/generality.tsv, which
# must equal the committed reports/generality.tsv (make generality). A case
# that passes everything prints ok; a case that fails is a listed miss (ok
# only while the committed report says the same and reports/unmet.tsv lists
# it, tests/test_unmet.sh); any difference fails.
# Planted (each must be judged so):
#   LVS of a built 0.36 um M-card case against damaged copies of its
#   schematic: the 0.36 um nFET at 0.364 (1.1 % off, past the kit netgen
#   setup's 1 % width tolerance) must mismatch and at 0.363 (0.8 %) match;
#   two ports swapped in the .subckt line must mismatch (port order), and the
#   same two inputs swapped on the devices; netgen given a reference that
#   skipped the kit form (the narrow device named nfet_01v8) must mismatch;
#   the functional proof of an asymmetric case with two inputs swapped in its
#   extracted netlist must fail;
#   the report comparison with one passing case's verdict changed, and with
#   one case's row removed, must fail.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
T=$ROOT/build/tests/generality; rm -rf "$T"; mkdir -p "$T"
G=tests/cases/generality
tab=$G/cases.tsv
[ -f "$tab" ] || { echo "FAIL generality: no $tab"; exit 1; }

# ---- what the set must hold, read from the schematics themselves
n=0; n036=0; nm=0
for c in $(awk -F'\t' 'NR > 1 && NF && $1 !~ /^#/ {print $1}' "$tab"); do
    f=$G/$c.spice; n=$((n+1))
    [ -f "$f" ] || { echo "FAIL generality_set: $c has no $f"; continue; }
    [ -f "cells/$c.spice" ] && echo "FAIL generality_set: $c is a library cell"
    k=0; tclsh check/kitform.tcl "$f" "$T/kit_$c.spice" 2>/dev/null && k=$(grep -c 'special_nfet_01v8 W=0.36 ' "$T/kit_$c.spice")
    [ "$k" -gt 0 ] && n036=$((n036+1))
    if grep -qiE '^[[:space:]]*m' "$f" && grep -q '^[[:space:]]*+' "$f"; then nm=$((nm+1)); fi
done
[ "$n" -ge 8 ] && echo "ok generality_set_size: $n cases" || echo "FAIL generality_set_size: $n cases (at least 8)"
[ $((2*n036)) -ge "$n" ] && echo "ok generality_narrow: $n036 of $n with a 0.36 um nFET" \
    || echo "FAIL generality_narrow: $n036 of $n with a 0.36 um nFET (at least half)"
[ "$nm" -ge 2 ] && echo "ok generality_mcard: $nm in M-card form with '+' lines" \
    || echo "FAIL generality_mcard: $nm in M-card form with '+' lines (at least 2)"

# ---- the schematics themselves: lint and truth table in ngspice (tt), in the
# kit's device form (tests/schem_deck.tcl with this table and folder)
S=$T/schem; mkdir -p $S
tclsh tests/schem_deck.tcl lint "$ROOT/$tab" "$ROOT/$G" | sed 's/^\(ok\|FAIL\) lint /\1 generality_lint_/'
if tclsh tests/schem_deck.tcl deck $S "$ROOT/$tab" "$ROOT/$G" > $S/deck.out 2>&1; then
    echo "source char/common.tcl; write_spiceinit {$S}" | tclsh
    ( cd $S && ngspice -b schem.sp > schem.log 2>&1 ) || echo "FAIL generality_schematics: ngspice exit $? (see $S/schem.log)"
    tclsh tests/schem_deck.tcl check $S | sed 's/^\(ok\|FAIL\) /\1 generality_schematic_/'
else echo "FAIL generality_schematics: deck not written: $(tail -1 $S/deck.out)"; fi

# ---- every case through every check
if ! bash scripts/generality.sh "$T/generality.tsv" >"$T/run.log" 2>&1; then
    echo "FAIL generality_harness: scripts/generality.sh: $(tail -2 "$T/run.log" | tr '\n' ' ')"
fi
[ -s "$T/generality.tsv" ] || { echo "FAIL generality: no report written"; exit 1; }
rep=reports/generality.tsv
[ -f $rep ] || echo "FAIL generality_report: no $rep (make generality, then commit it)"
while IFS=$'\t' read -r c fn nd n3 form b sites hd hs m1 drc lvs ft fs v; do
    [ "$c" = case ] && continue
    if [ "$v" = pass ]; then echo "ok generality_$c: built $sites sites (hd $hd $hs), met1 $m1, DRC clean, LVS match, func tt ss pass"
    elif awk -F'\t' -v c="$c" -v v="$v" '$1==c && $15==v {f=1} END {exit !f}' $rep 2>/dev/null; then
        echo "ok generality_${c}_listed_miss: $v (reports/generality.tsv, reports/unmet.tsv)"
    else echo "FAIL generality_$c: $v"; fi
done < "$T/generality.tsv"
if diff -q $rep "$T/generality.tsv" >/dev/null 2>&1; then echo "ok generality_report_current"
else echo "FAIL generality_report_current: $(diff $rep "$T/generality.tsv" 2>&1 | head -4 | tr '\n' ' ') (make generality)"; fi
# the comparison itself, planted
cmp_rep() { diff -q "$1" "$2" >/dev/null 2>&1; }
awk -F'\t' 'BEGIN{OFS="\t"} NR > 1 && !d && $15 == "pass" {$15 = "lvs mismatch"; d = 1} {print}' "$T/generality.tsv" > "$T/plant_verdict.tsv"
awk 'NR != 2' "$T/generality.tsv" > "$T/plant_less.tsv"
for p in verdict less; do
    if cmp_rep "$T/plant_$p.tsv" "$T/generality.tsv"; then echo "FAIL planted_generality_$p: not caught"
    else echo "ok planted_generality_$p: the changed report differs"; fi
done

# ---- LVS at its limits on a built narrow M-card case
mc=""
for c in $(awk -F'\t' 'NR > 1 && $8 == "M" && $7 == "yes" {print $1}' "$tab"); do
    [ -f build/generality/$c/batik__$c.mag ] && grep -q "^$c	.*	pass$" "$T/generality.tsv" && { mc=$c; break; }
done
if [ -z "$mc" ]; then echo "FAIL generality_lvs_limits: no built, passing M-card case with a 0.36 um nFET to plant on"
else
    f=$G/$mc.spice; P=$T/plant; mkdir -p $P
    # the first line of a 0.36 nFET (an M card, possibly continued): its W
    wl=$(grep -n -iE 'W *= *0?\.36(u|e-6)?([^0-9]|$)' "$f" | head -1 | cut -d: -f1)
    if [ -z "$wl" ]; then echo "FAIL generality_lvs_limits: no W=0.36 line in $f"
    else
        sed -E "${wl}s/([Ww] *= *)0?\.36(u|e-6)?([^0-9]|$)/\10.364\3/" "$f" > $P/${mc}_w0364.spice
        sed -E "${wl}s/([Ww] *= *)0?\.36(u|e-6)?([^0-9]|$)/\10.363\3/" "$f" > $P/${mc}_w0363.spice
        # two signal ports swapped in the .subckt line (logical line: kit form first)
        tclsh check/kitform.tcl "$f" $P/${mc}_swap.spice && awk 'tolower($1) == ".subckt" && !d {t = $3; $3 = $4; $4 = t; d = 1} {print}' $P/${mc}_swap.spice > $P/s && mv $P/s $P/${mc}_swap.spice
        # the same two inputs swapped on every device instead (the nets, not the order)
        tclsh check/kitform.tcl "$f" $P/${mc}_inswap.spice && awk 'tolower($1) == ".subckt" {a = $3; b = $4} /^[xX]/ {for (k = 2; k <= 5; k++) {if ($k == a) $k = b; else if ($k == b) $k = a}} {print}' $P/${mc}_inswap.spice > $P/s && mv $P/s $P/${mc}_inswap.spice
        mag=$ROOT/build/generality/$mc/batik__$mc.mag
        for k in w0364 w0363 swap inswap; do
            BATIK_OUT=$P/lvs_$k check/lvs.sh "$mag=$P/${mc}_$k.spice" > $P/lvs_$k.log 2>&1
            v=$(awk '$1=="LVS" && $2 ~ /^batik__/ {$1="";$2=""; print}' $P/lvs_$k.log | sed 's/^ *//')
            want=mismatch; [ $k = w0363 ] && want=match
            case "$v" in "$want"*) echo "ok planted_generality_lvs_$k: $mc ${v:0:140}" ;;
                *) echo "FAIL planted_generality_lvs_$k: $mc gives '${v:-no verdict}', want $want" ;; esac
        done
        # netgen itself on a reference that skipped the kit form (the narrow
        # device named nfet_01v8): the device classes differ, so it mismatches
        d=$P/lvs_plainname; mkdir -p $d; cp $P/lvs_w0363/batik__$mc.spice $d/
        tclsh check/kitform.tcl "$f" $d/ref.spice && sed -i 's/sky130_fd_pr__special_nfet_01v8/sky130_fd_pr__nfet_01v8/' $d/ref.spice
        check/lvs.sh --one batik__$mc $d/ref.spice batik__$mc $d
        v=$(awk '$1=="LVS" {$1="";$2=""; print}' $d/batik__$mc.verdict 2>/dev/null | sed 's/^ *//')
        case "$v" in mismatch*) echo "ok planted_generality_lvs_plainname: $mc ${v:0:140}" ;;
            *) echo "FAIL planted_generality_lvs_plainname: $mc gives '${v:-no verdict}', want mismatch" ;; esac
    fi
fi

# ---- the functional proof catches two inputs swapped on an asymmetric case
fc=""
for c in $(awk -F'\t' 'NR > 1 && $4 == "-" && $1 ~ /^(a21oi|o21ai|mux2)/ {print $1}' "$tab"); do
    grep -q "^$c	.*	pass$" "$T/generality.tsv" && { fc=$c; break; }
done
if [ -z "$fc" ]; then echo "FAIL planted_generality_func: no passing asymmetric case (a21oi, o21ai, mux2)"
else
    ins=$(awk -F'\t' -v c="$fc" '$1==c {print $6}' "$tab")
    a=$(echo "$ins" | cut -d, -f1); b=$(echo "$ins" | cut -d, -f$(echo "$ins" | awk -F, '{print NF}'))
    printf 'swap_ports\t%s\t%s\t%s\n' "$fc" "$a" "$b" > $T/faults.tsv
    W=$T/generality
    NETLIST_DIR=$W/netlists tclsh char/func.tcl -table "$tab" -schematics "$W/ref" -cells "$fc" \
        -faults $T/faults.tsv -out $T/func_fault > $T/func_fault.log 2>&1
    if grep -q '^ok fault' $T/func_fault.log; then echo "ok planted_generality_func: $fc with $a and $b swapped fails the proof"
    else echo "FAIL planted_generality_func: $fc with $a/$b swapped: $(grep -m1 -E 'fault|FAIL' $T/func_fault.log)"; fi
fi
exit 0
