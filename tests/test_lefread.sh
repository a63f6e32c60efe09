#!/bin/bash
# tests/test_lefread.sh -- OpenROAD reads batik's LEF (the regenerated
# build/lef/batik.lef and the committed lib/batik.lef) after the kit's tech
# LEF with no warning or error and creates one library cell per cell.
# Planted: a copy carrying Magic's obsolete NOWIREEXTENSIONATPIN line (which
# batik/lef.tcl drops) must draw the LEFPARS-2008 warning.
cd "$(dirname "$0")/.." || exit 2
T=build/tests/lefread; rm -rf $T; mkdir -p $T
TLEF=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
want=$(ls cells/*.spice | wc -l)
readlef() {  # NAME LEF -> prints ok/FAIL; returns 1 on a warning
    printf 'read_lef %s\nread_lef %s\n' "$TLEF" "$2" > $T/$1.tcl
    openroad -no_init -exit $T/$1.tcl > $T/$1.log 2>&1
    local n=$(grep -o "$(basename $2), created [0-9]* library cells" $T/$1.log | grep -o '[0-9]* library' | cut -d' ' -f1)
    local w=$(grep -iE 'warning|error' $T/$1.log | head -2 | tr '\n' ' ')
    if [ -z "$w" ] && [ "${n:-0}" -eq "$want" ]; then echo "ok lef_read_$1: $n cells, no warning"; return 0; fi
    echo "FAIL lef_read_$1: ${n:-0}/$want cells; $w"; return 1
}
[ -f build/lef/batik.lef ] && readlef build build/lef/batik.lef || echo "FAIL lef_read_build: no build/lef/batik.lef (make lef)"
readlef committed lib/batik.lef
if grep -q NOWIREEXTENSIONATPIN build/lef/batik.lef lib/batik.lef; then echo "FAIL lef_no_obsolete_statement: NOWIREEXTENSIONATPIN in the LEF"; else echo "ok lef_no_obsolete_statement"; fi
sed '1a\  NOWIREEXTENSIONATPIN ON ;' lib/batik.lef > $T/planted.lef
if readlef planted $T/planted.lef >/dev/null; then echo "FAIL planted_lef_obsolete_statement: no warning"
else echo "ok planted_lef_obsolete_statement: $(grep -m1 -o 'LEFPARS-2008[^.]*' $T/planted.log)"; fi
