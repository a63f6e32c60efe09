#!/bin/bash
# tests/test_schematics.sh -- hand-written schematics (cells/*.spice):
# device-rule lint, then ONE ngspice session (tt, VDD 1.8, models loaded once)
# that drives every input combination of every cell in static mode and checks
# each output against cells/hd_neighbours.tsv (within 10% of the rail).
# The deck holds each schematic in the kit's form (check/kitform.tcl) with
# every device width checked against the kit library's bins first (a width
# no bin covers is a FAIL naming the file and the device).
# Planted faults in tests/cases/schem/bad_*.spice must fail ("ok ... fault caught");
# planted in tests/cases/schem/width/ (schem_deck's TABLE/SCHEMDIR arguments):
# a 0.36 nFET written nfet_01v8 must simulate as the kit's special_nfet_01v8
# and pass, a 0.30 nFET must FAIL the width check and the lint, the narrow
# name on a 0.42 finger must FAIL the kit form and the lint.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
PDK=${PDK_ROOT:-/opt/pdk}/sky130A
DIR=$ROOT/build/tests/schem
mkdir -p "$DIR"

# run_deck DIR [TABLE SCHEMDIR]: deck, ngspice, check -> DIR/check.out
run_deck() {
    local d=$1; shift
    rm -f "$d/schem.sp" "$d/schem.log" "$d/schem.exp" "$d/schem.notrun"
    tclsh tests/schem_deck.tcl deck "$d" "$@" || { echo "FAIL schem_deck: deck generation failed ($*)"; return 1; }
    # the kit's spinit and one thread (ngspice is built with OpenMP)
    echo "source char/common.tcl; write_spiceinit {$d}" | tclsh
    ( cd "$d" && ngspice -b schem.sp >schem.log 2>&1 )
    local rc=$?
    if [ $rc -ne 0 ] || grep -qiE '^\s*(error|fatal)|could not find a valid modelname' "$d/schem.log"; then
        echo "FAIL ngspice: exit $rc; $(grep -iE 'error|could not find' "$d/schem.log" | head -3 | tr '\n' ' ')"
    fi
    tclsh tests/schem_deck.tcl check "$d" > "$d/check.out"
}

tclsh tests/schem_deck.tcl lint
run_deck "$DIR" && cat "$DIR/check.out"

# planted: tests/cases/schem/width (the table/schematic-folder arguments)
P=$ROOT/tests/cases/schem/width
DW=$ROOT/build/tests/schem_width
mkdir -p "$DW"
tclsh tests/schem_deck.tcl lint "$P/cases.tsv" "$P" > "$DW/lint.out" 2>&1
if grep -q '^ok lint nar36_1 ' "$DW/lint.out" && grep -q '^FAIL lint w30_1: .*XN0 W=0.30 < 0.36' "$DW/lint.out" \
   && grep -q "^FAIL lint sp42_1: .*XN0 sky130_fd_pr__special_nfet_01v8 is the kit's name for fingers narrower than 0.42" "$DW/lint.out" \
   && [ "$(grep -c . "$DW/lint.out")" -eq 3 ]; then
    echo "ok schem_lint_planted: nFET W=0.36 passes (template rows n wmin), W=0.30 and the narrow name on a 0.42 finger fail"
else
    echo "FAIL schem_lint_planted: $(tr '\n' '|' < "$DW/lint.out")"
fi
if run_deck "$DW" "$P/cases.tsv" "$P"; then
    c=$DW/check.out
    if grep -q '^ok nar36_1$' "$c" && grep -qE '^XN0 \S+ \S+ \S+ \S+ sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15' "$DW/schem.sp" \
       && grep -q "^FAIL w30_1: width no model .*w30_1.spice (kit form):[0-9]*: XN0 sky130_fd_pr__special_nfet_01v8 W=0.3 L=0.15 nf=1: no bin" "$c" \
       && ! grep -q 'batik__w30_1' "$DW/schem.sp" \
       && grep -q "^FAIL sp42_1: kit form: .*sp42_1.spice:[0-9]*: XN0: sky130_fd_pr__special_nfet_01v8 is the kit's name" "$c" \
       && [ "$(grep -c . "$c")" -eq 3 ]; then
        echo "ok schem_width_planted: nfet_01v8 W=0.36 simulated as special_nfet_01v8 and right; W=0.30 refused before ngspice naming file and device; narrow name at 0.42 refused by the kit form"
    else
        echo "FAIL schem_width_planted: $(tr '\n' '|' < "$c" | cut -c1-600)"
    fi
fi
