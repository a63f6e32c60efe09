#!/bin/bash
# tests/test_schematics.sh -- hand-written schematics (cells/*.spice):
# device-rule lint, then ONE ngspice session (tt, VDD 1.8, models loaded once)
# that drives every input combination of every cell in static mode and checks
# each output against cells/hd_neighbours.tsv (within 10% of the rail).
# Planted faults in tests/cases/schem/bad_*.spice must fail ("ok ... fault caught").
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
PDK=${PDK_ROOT:-/opt/pdk}/sky130A
DIR=$ROOT/build/tests/schem
mkdir -p "$DIR"
tclsh tests/schem_deck.tcl lint
tclsh tests/schem_deck.tcl deck "$DIR" || { echo "FAIL schem_deck: deck generation failed"; exit 1; }
# the kit's spinit and one thread (ngspice is built with OpenMP)
echo "source char/common.tcl; write_spiceinit {$DIR}" | tclsh
( cd "$DIR" && ngspice -b schem.sp >schem.log 2>&1 )
rc=$?
if [ $rc -ne 0 ] || grep -qiE '^\s*(error|fatal)|could not find a valid modelname' "$DIR/schem.log"; then
    echo "FAIL ngspice: exit $rc; $(grep -iE 'error|could not find' "$DIR/schem.log" | head -3 | tr '\n' ' ')"
fi
tclsh tests/schem_deck.tcl check "$DIR"
