#!/bin/bash
# tests/test_views.sh -- the views (LEF, extraction with parasitics, Verilog,
# datasheet) and their checks (check/lefpins.py, check/notkit.py), on the
# hand-painted inverter (tests/cases/layout/paint_inv.tcl) and on every
# generator-built cell (build/cells/NAME/batik__NAME.{mag,gds}) when present.
# Prints "ok NAME" / "FAIL NAME: why" and "# time" lines.
#
#  - LEF (batik/lef.tcl) regenerates byte-identically (two runs, cmp);
#    LEF SIZE = FIXED_BBOX of the .mag; pins on li1 with OBS present.
#  - check/lefpins.py passes on the real LEFs and catches a LEF with one in-cell
#    mcon cut left out of OBS, and a LEF with one pin
#    rectangle moved one site off its shape.
#  - check/notkit.py passes for the batik cells and fails for kit cells
#    renamed (xor2_1 as drawn, inv_1 mirrored), built here in build/ only.
#  - char/verilog.tcl: deterministic; compiles with iverilog (plain,
#    USE_POWER_PINS, -gspecify); exhaustive simulation of every cell of
#    cells/hd_neighbours.tsv against the function column (DML: CLK off its
#    static level gives the precharge value); a model with one DML precharge
#    value flipped is caught; delays come from a Liberty when one is given.
#  - batik/pex.tcl: the netlist has the schematic's port order and R and C.
#  - scripts/datasheet.tcl writes a datasheet with missing inputs as "-".
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
KITGDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
KITLIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
W=$ROOT/build/tests/views
rm -rf "$W"; mkdir -p "$W"
now() { date +%s.%N; }
lap() { awk -v a="$1" -v b="$(now)" -v s="$2" 'BEGIN{printf "# time %s %.1fs\n", s, b-a}'; }
magic_run() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
T0=$(now)
SITE=$(echo 'source batik/template.tcl; puts [batik::t site]' | tclsh)
HEIGHT=$(echo 'source batik/template.tcl; puts [batik::t height]' | tclsh)

# --- the known-good inverter, .mag + .gds
mkdir -p "$W/inv"
BATIK_OUT=$W/inv magic_run tests/cases/layout/paint_inv.tcl >"$W/paint.log" 2>&1
cat >"$W/gds.tcl" <<EOF
load $W/inv/inv.mag
cd $W/inv
gds write inv.gds
quit -noprompt
EOF
magic_run "$W/gds.tcl" >"$W/gds.log" 2>&1
if [ ! -s "$W/inv/inv.mag" ] || [ ! -s "$W/inv/inv.gds" ]; then
    echo "FAIL paint_inv: no inv.mag/inv.gds (see $W/paint.log, $W/gds.log)"; exit 1
fi
MAGS=("$W/inv/inv.mag"); GDSS=("$W/inv/inv.gds"); SCHS=("$ROOT/tests/cases/layout/inv.spice")
CELLDIR=${BATIK_CELLDIR:-build/cells}   # where built cells are looked for
for m in "$CELLDIR"/*/batik__*.mag; do
    [ -f "$m" ] || continue
    d=$(basename "$(dirname "$m")"); n=$(basename "$m" .mag)
    [ "$n" = "batik__$d" ] || continue
    g=${m%.mag}.gds
    [ -f "$g" ] || { echo "FAIL built $n: no GDS beside $m"; continue; }
    m=$(realpath "$m"); g=$(realpath "$g")
    MAGS+=("$m"); GDSS+=("$g"); SCHS+=("$ROOT/cells/$d.spice")
done
[ ${#MAGS[@]} -eq 1 ] && echo "FAIL built_cells: no build/cells/NAME/batik__NAME.mag (make cells first)"

# --- 1. LEF, twice
t=$(now)
for k in 1 2; do
    BATIK_CELLS="${MAGS[*]}" BATIK_OUT=$W/lef$k magic_run batik/lef.tcl >"$W/lef$k.log" 2>&1
    echo "rc $?" >>"$W/lef$k.log"
done
lap "$t" lef_x2
grep '^LEFERROR' "$W/lef1.log" | sed 's/^LEFERROR /FAIL lef /'
if grep -q '^LEFDONE' "$W/lef1.log" && grep -q '^rc 0' "$W/lef1.log"; then echo "ok lef written for ${#MAGS[@]} cells"; else echo "FAIL lef: run failed (see $W/lef1.log)"; fi
same=1
for f in "$W"/lef1/*.lef; do cmp -s "$f" "$W/lef2/$(basename "$f")" || { same=0; echo "FAIL lef_regenerate $(basename "$f") differs between runs"; }; done
[ $same = 1 ] && [ -s "$W/lef1/batik.lef" ] && echo "ok lef regenerates byte-identically (per-cell and merged batik.lef)"
[ "$(grep -c '^MACRO ' "$W/lef1/batik.lef")" = "${#MAGS[@]}" ] && echo "ok lef merged batik.lef holds every cell" \
    || echo "FAIL lef merged: $(grep -c '^MACRO ' "$W/lef1/batik.lef") macros for ${#MAGS[@]} cells"
for m in "${MAGS[@]}"; do
    n=$(basename "$m" .mag); l=$W/lef1/$n.lef
    [ -f "$l" ] || { echo "FAIL lef_size $n: no LEF"; continue; }
    r=$(awk -v h="$HEIGHT" '
        FNR==NR { if ($1=="string" && $2=="FIXED_BBOX") { bw=$5-$3; bh=$6-$4 } next }
        $1=="SIZE" { w=$2; hh=$4 }
        END { if (!bh) { print "no FIXED_BBOX"; exit }
              ew=sprintf("%.3f", bw*h/bh)
              if (sprintf("%.3f",w)==ew && sprintf("%.3f",hh)==sprintf("%.3f",h)) print "ok " w " x " hh
              else print "SIZE " w " x " hh " but FIXED_BBOX gives " ew " x " h }' "$m" "$l")
    case $r in ok*) echo "ok lef_size $n = FIXED_BBOX (${r#ok })";; *) echo "FAIL lef_size $n: $r";; esac
    grep -q 'CLASS CORE ;' "$l" && grep -q 'SITE unithd ;' "$l" && grep -q 'SYMMETRY X Y ;' "$l" \
        && echo "ok lef_header $n CORE unithd X Y" || echo "FAIL lef_header $n"
    awk '/^  PIN /{p=$2} /LAYER li1/&&p!=""{li[p]=1} /^  END /{p=""}
         END{for(k in li) n++; print n+0}' "$l" | grep -qv '^0$' \
        && echo "ok lef_pins_on_li1 $n" || echo "FAIL lef_pins_on_li1 $n: no pin on li1"
done

# --- 2. LEF pins on their shapes; a moved pin must be caught
t=$(now)
pairs=()
for i in "${!MAGS[@]}"; do n=$(basename "${MAGS[$i]}" .mag); pairs+=("$W/lef1/$n.lef=${GDSS[$i]}"); done
klayout -b -r check/lefpins.py -rd pairs="${pairs[*]}" >"$W/lefpins.txt" 2>&1; rc=$?
grep '^LEFPINS .* ok ' "$W/lefpins.txt" | sed 's/^LEFPINS \(\S*\) ok /ok lefpins \1 /'
grep -E '^LEFPINS .* FAIL |^LEFPINSERROR' "$W/lefpins.txt" | sed 's/^/FAIL /'
[ $rc -eq 0 ] || echo "FAIL lefpins: exit $rc (see $W/lefpins.txt)"
# damage: first RECT of the first signal (li1) pin moved one site to the right
mpairs=()
for i in "${!MAGS[@]}"; do
    n=$(basename "${MAGS[$i]}" .mag); l=$W/lef1/$n.lef; d=$W/$n.moved.lef
    awk -v s="$SITE" '/^  PIN /{pin=$2} /^  END /{pin=""} /LAYER /{li=($2=="li1")}
        !done && pin!="" && li && /^ *RECT /{ $2=sprintf("%.3f",$2+s); $4=sprintf("%.3f",$4+s); print "        " $0; done=1; print "moved " pin > "/dev/stderr"; next }
        {print}' "$l" >"$d" 2>"$d.what"
    if cmp -s "$l" "$d"; then echo "FAIL lefpins_moved $n: could not damage"; else mpairs+=("$d=${GDSS[$i]}"); fi
done
klayout -b -r check/lefpins.py -rd pairs="${mpairs[*]}" >"$W/moved.txt" 2>&1; rc=$?
[ $rc -eq 1 ] || echo "FAIL lefpins_moved: exit $rc, expected 1 (see $W/moved.txt)"
for p in "${mpairs[@]}"; do
    d=${p%%=*}; n=$(basename "$d" .moved.lef)
    if grep -q "^LEFPINS $n FAIL pin .* off its shape" "$W/moved.txt"; then
        echo "ok lefpins_moved $n caught ($(cat "$d.what"))"
    else
        echo "FAIL lefpins_moved $n: not caught (see $W/moved.txt)"
    fi
done
# damage: the first in-cell mcon cut dropped from each LEF's OBS
cpairs=()
for i in "${!MAGS[@]}"; do
    n=$(basename "${MAGS[$i]}" .mag); l=$W/lef1/$n.lef; d=$W/$n.nocut.lef
    awk '/^  OBS/{obs=1} /LAYER /{m=($2=="mcon")} !done && obs && m && /^ *RECT /{done=1; next} {print}' "$l" >"$d"
    if cmp -s "$l" "$d"; then echo "FAIL lefpins_nocut $n: could not damage"; else cpairs+=("$d=${GDSS[$i]}"); fi
done
klayout -b -r check/lefpins.py -rd pairs="${cpairs[*]}" >"$W/nocut.txt" 2>&1; rc=$?
[ $rc -eq 1 ] || echo "FAIL lefpins_nocut: exit $rc, expected 1 (see $W/nocut.txt)"
for p in "${cpairs[@]}"; do
    d=${p%%=*}; n=$(basename "$d" .nocut.lef)
    if grep -q "^LEFPINS $n FAIL .*mcon cut(s) of the layout not in the LEF OBS" "$W/nocut.txt"; then
        echo "ok lefpins_nocut $n caught"
    else
        echo "FAIL lefpins_nocut $n: not caught (see $W/nocut.txt)"
    fi
done
lap "$t" lefpins

# --- 3. not a kit cell
t=$(now)
klayout -b -r check/notkit.py -rd cells="${GDSS[*]}" >"$W/notkit.txt" 2>&1; rc=$?
grep '^NOTKIT .* ok ' "$W/notkit.txt" | sed 's/^NOTKIT \(\S*\) ok /ok notkit \1 /'
grep -E '^NOTKIT .* EQUALS |^NOTKITERROR' "$W/notkit.txt" | sed 's/^/FAIL notkit: /'
[ $rc -eq 0 ] || echo "FAIL notkit: exit $rc (see $W/notkit.txt)"
cat >"$W/kitcopy.py" <<'EOF'
import pya
src = pya.Layout(); src.read(kit)
out = pya.Layout(); out.dbu = src.dbu
c = out.create_cell(newname)
c.copy_tree(src.cell(cellname))
if mirror == "1":
    c.transform(pya.Trans(pya.Trans.M90))
out.write(dest)
EOF
klayout -b -r "$W/kitcopy.py" -rd kit="$KITGDS" -rd cellname=sky130_fd_sc_hd__xor2_1 -rd newname=batik__kitcopy_xor2_1 \
    -rd mirror=0 -rd dest="$W/kitcopy_xor2_1.gds" >"$W/kitcopy.log" 2>&1
klayout -b -r "$W/kitcopy.py" -rd kit="$KITGDS" -rd cellname=sky130_fd_sc_hd__inv_1 -rd newname=batik__kitcopy_inv_1_m \
    -rd mirror=1 -rd dest="$W/kitcopy_inv_1_m.gds" >>"$W/kitcopy.log" 2>&1
klayout -b -r check/notkit.py -rd cells="$W/kitcopy_xor2_1.gds $W/kitcopy_inv_1_m.gds" >"$W/notkit_kit.txt" 2>&1; rc=$?
grep -q '^NOTKIT batik__kitcopy_xor2_1 EQUALS sky130_fd_sc_hd__xor2_1 as-drawn' "$W/notkit_kit.txt" && [ $rc -eq 1 ] \
    && echo "ok notkit renamed kit xor2_1 caught" || echo "FAIL notkit renamed kit xor2_1 not caught (see $W/notkit_kit.txt)"
grep -q '^NOTKIT batik__kitcopy_inv_1_m EQUALS sky130_fd_sc_hd__inv_1 mirrored' "$W/notkit_kit.txt" \
    && echo "ok notkit mirrored renamed kit inv_1 caught" || echo "FAIL notkit mirrored kit inv_1 not caught (see $W/notkit_kit.txt)"
lap "$t" notkit

# --- 4. Verilog
t=$(now)
V=$W/verilog; mkdir -p "$V"
tclsh char/verilog.tcl "$V/batik.v" 2>"$V/gen.err" && tclsh char/verilog.tcl "$V/batik2.v" 2>>"$V/gen.err"
if [ -s "$V/batik.v" ]; then
    cmp -s "$V/batik.v" "$V/batik2.v" && echo "ok verilog regenerates byte-identically" || echo "FAIL verilog differs between runs"
else
    echo "FAIL verilog: not written: $(cat "$V/gen.err")"
fi
ncell=$(ls cells/*.spice | wc -l)   # library cells (cells/wip/ has no views)
[ "$(grep -c '^module batik__' "$V/batik.v")" = "$ncell" ] && echo "ok verilog one module per cell ($ncell)" \
    || echo "FAIL verilog: $(grep -c '^module batik__' "$V/batik.v") modules for $ncell cells"
for opt in "" "-DUSE_POWER_PINS" "-gspecify" "-gspecify -DUSE_POWER_PINS"; do
    if iverilog -Wall $opt -o "$V/c.vvp" "$V/batik.v" >"$V/compile.log" 2>&1 && ! grep -qi 'warning\|error' "$V/compile.log"; then
        echo "ok verilog compiles: iverilog ${opt:-(plain)}"
    else
        echo "FAIL verilog compile ${opt:-(plain)}: $(head -3 "$V/compile.log")"
    fi
done
# exhaustive testbench from the table (expected values computed here, not by the model)
cat >"$V/tb.tcl" <<'EOF'
set rows {}; set cols {}
foreach line [split [read [open cells/hd_neighbours.tsv]] \n] {
    if {[string trim $line] eq ""} continue
    set f [split $line \t]
    if {$cols eq ""} { set cols $f; continue }
    set d {}; foreach c $cols v $f { dict set d $c $v }
    if {[file exists cells/[dict get $d cell].spice]} { lappend rows $d }
}
puts "`timescale 1ns / 1ps\nmodule tb;\n  integer errors = 0;\n  integer vectors = 0;"
set body ""
foreach r $rows {
    set n [dict get $r cell]; set ins [split [dict get $r inputs] ,]; set o [dict get $r output]
    set s [dict get $r static_clk]
    foreach p $ins { puts "  reg ${n}_$p;" }
    puts "  wire ${n}_$o;"
    set conn {}
    foreach p $ins { lappend conn ".$p\(${n}_$p\)" }
    lappend conn ".$o\(${n}_$o\)"
    puts "  batik__$n u_$n ([join $conn {, }]\n`ifdef USE_POWER_PINS\n    , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)\n`endif\n  );"
    set k [llength $ins]
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set i 0; set asg {}
        foreach p $ins { dict set asg $p [expr {($v >> ($k - 1 - $i)) & 1}]; incr i }
        set e [dict get $r function]
        regsub -all {\m([A-Za-z_]\w*)\M} $e {[dict get $asg \1]} e
        set y [expr {[expr [subst -nobackslashes -novariables $e]] ? 1 : 0}]
        if {$s ne "-" && [dict get $asg CLK] != $s} { set y $s }
        foreach p $ins { append body "    ${n}_$p = 1'b[dict get $asg $p];\n" }
        append body "    #1 vectors = vectors + 1;\n"
        append body "    if (${n}_$o !== 1'b$y) begin errors = errors + 1; \$display(\"MISMATCH $n [join [lmap p $ins {string cat $p= [dict get $asg $p]}] { }] got %b expected $y\", ${n}_$o); end\n"
    }
}
puts "  initial begin\n$body    \$display(\"VECTORS %0d ERRORS %0d\", vectors, errors);\n    \$finish;\n  end\nendmodule"
EOF
tclsh "$V/tb.tcl" >"$V/tb.v"
simulate() {  # MODEL.v DEFINES -> prints "VECTORS n ERRORS n" + mismatches
    iverilog $2 -o "$V/sim.vvp" "$1" "$V/tb.v" >"$V/sim_compile.log" 2>&1 || { echo "COMPILEFAIL"; return; }
    vvp -n "$V/sim.vvp" 2>&1
}
for opt in "" "-DUSE_POWER_PINS"; do
    res=$(simulate "$V/batik.v" "$opt")
    if echo "$res" | grep -q '^VECTORS [1-9][0-9]* ERRORS 0$'; then
        echo "ok verilog exhaustive ${opt:-(no power pins)}: $(echo "$res" | grep ^VECTORS) over $ncell cells"
    else
        echo "FAIL verilog exhaustive ${opt:-(no power pins)}: $(echo "$res" | grep -E 'MISMATCH|VECTORS|COMPILEFAIL' | head -3)"
    fi
done
# planted fault: one DML precharge value flipped must be caught
dml=$(grep -n "? 1'b1 :" "$V/batik.v" | head -1 | cut -d: -f1)
if [ -n "$dml" ]; then
    sed "${dml}s/? 1'b1 :/? 1'b0 :/" "$V/batik.v" >"$V/bad.v"
    res=$(simulate "$V/bad.v" "")
    echo "$res" | grep -q '^VECTORS .* ERRORS [1-9]' && echo "ok verilog planted fault (DML precharge value flipped) caught" \
        || echo "FAIL verilog planted fault not caught: $(echo "$res" | tail -1)"
else
    echo "FAIL verilog: no DML precharge term found to damage"
fi
# delays from a Liberty: the kit's inv_1 renamed batik__inv_1 (built here only)
{ sed -n '1,/^ *cell *(/p' "$KITLIB" | sed '$d'
  awk '/^ *cell \("sky130_fd_sc_hd__inv_1"\)/{p=1} p&&/^ *cell \("sky130_fd_sc_hd__inv_12"\)/{exit} p' "$KITLIB" | sed 's/sky130_fd_sc_hd__inv_1/batik__inv_1/'
  echo "}"; } >"$V/kitinv_tt.lib"
tclsh char/verilog.tcl "$V/lib.v" -lib "$V/kitinv_tt.lib" 2>"$V/genlib.err"
exp=$(awk '/cell \("batik__inv_1"\)/{c=1} c&&/timing \(\)/{t=1} t&&/cell_(rise|fall)/{k=$1; n=0} t&&k&&/values\(/{v=1} v{n++; if(n==4){gsub(/[",\\]/," "); split($0,a," "); val[k]=a[4]; v=0; k=""}} END{printf "(%.4f, %.4f)", val["cell_rise"], val["cell_fall"]}' "$V/kitinv_tt.lib")
got=$(awk '/^module batik__inv_1 /{m=1} m&&/\(A -=> Y\)/{sub(/.*= /,""); sub(/;.*/,""); print; exit}' "$V/lib.v")
[ -n "$got" ] && [ "$got" = "$exp" ] && echo "ok verilog specify from Liberty: inv_1 A->Y $got (table middle index)" \
    || echo "FAIL verilog specify from Liberty: got '$got', expected '$exp' ($(cat "$V/genlib.err"))"
iverilog -gspecify -o "$V/c2.vvp" "$V/lib.v" >/dev/null 2>&1 && echo "ok verilog with Liberty delays compiles (-gspecify)" || echo "FAIL verilog with Liberty delays does not compile"
lap "$t" verilog

# --- 5. extraction with parasitics
t=$(now)
args=()
for i in "${!MAGS[@]}"; do args+=("${MAGS[$i]}=${SCHS[$i]}"); done
BATIK_CELLS="${args[*]}" BATIK_OUT=$W/pex magic_run batik/pex.tcl >"$W/pex.log" 2>&1
grep '^PEXERROR' "$W/pex.log" | sed 's/^PEXERROR /FAIL pex /'
grep -q '^PEXDONE' "$W/pex.log" || echo "FAIL pex: run did not finish (see $W/pex.log)"
for i in "${!MAGS[@]}"; do
    n=$(basename "${MAGS[$i]}" .mag); p=$W/pex/$n.pex.spice
    [ -f "$p" ] || { echo "FAIL pex $n: no netlist"; continue; }
    want=$(sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "${SCHS[$i]}" | awk 'tolower($1)==".subckt"{$1="";$2=""; s=""; for(k=3;k<=NF;k++){ if($k ~ /=/) break; s=s" "toupper($k)}; print s; exit}')
    have=$(awk 'tolower($1)==".subckt"{s=""; for(k=3;k<=NF;k++) s=s" "toupper($k); print s; exit}' "$p")
    [ -n "$want" ] && [ "$want" = "$have" ] && echo "ok pex $n port order = schematic ($want )" \
        || echo "FAIL pex $n port order: netlist '$have' schematic '$want'"
    nr=$(grep -c '^R' "$p"); nc=$(grep -c '^C' "$p")
    [ "$nr" -gt 0 ] && [ "$nc" -gt 0 ] && echo "ok pex $n has R ($nr) and C ($nc)" || echo "FAIL pex $n: R=$nr C=$nc"
done
# the first cell a Magic process extracts gets the R of every net, as a later
# one does: dmlxor2b_1 (internal nets without labels) extracted alone in a
# fresh process against the same cell extracted after the others above
x=$(for i in "${!MAGS[@]}"; do case "${MAGS[$i]}" in *batik__dmlxor2b_1.mag) echo $i;; esac; done)
if [ -z "$x" ]; then echo "FAIL pex_first_cell: dmlxor2b_1 is not among the built cells"
else
    BATIK_CELLS="${MAGS[$x]}=${SCHS[$x]}" BATIK_OUT=$W/pex_first magic_run batik/pex.tcl >"$W/pex_first.log" 2>&1
    a=$W/pex/batik__dmlxor2b_1.pex.spice; b=$W/pex_first/batik__dmlxor2b_1.pex.spice
    ra=$(grep -c '^R' "$a" 2>/dev/null); rb=$(grep -c '^R' "$b" 2>/dev/null)
    ca=$(grep -c '^C' "$a" 2>/dev/null); cb=$(grep -c '^C' "$b" 2>/dev/null)
    if [ -n "$rb" ] && [ "${rb:-0}" -gt 0 ] && [ "$ra" = "$rb" ] && [ "$ca" = "$cb" ]; then echo "ok pex_first_cell: dmlxor2b_1 alone R=$rb C=$cb, after others R=$ra C=$ca"
    else echo "FAIL pex_first_cell: dmlxor2b_1 alone R=$rb C=$cb, after others R=$ra C=$ca"; fi
    # planted: a copy of batik/ whose rcx.tcl runs one pass (a deliberate test
    # bug, tests/cases/views/rcx_one_pass.patch) must lose R on that cell
    rm -rf "$W/bug"; mkdir -p "$W/bug"; cp -r batik "$W/bug/batik"
    if ! patch -s -d "$W/bug" -p1 --fuzz=0 < tests/cases/views/rcx_one_pass.patch >"$W/bug.log" 2>&1; then
        echo "FAIL planted_pex_one_pass: the patch does not apply ($(head -1 "$W/bug.log"))"
    else
        BATIK_CELLS="${MAGS[$x]}=${SCHS[$x]}" BATIK_OUT=$W/pex_bug magic_run "$W/bug/batik/pex.tcl" >"$W/pex_bug.log" 2>&1
        rc2=$(grep -c '^R' "$W/pex_bug/batik__dmlxor2b_1.pex.spice" 2>/dev/null)
        if [ -n "$rc2" ] && [ "$rc2" -gt 0 ] && [ "$rc2" != "$ra" ]; then echo "ok planted_pex_one_pass: one pass gives R=$rc2 against R=$ra: caught"
        else echo "FAIL planted_pex_one_pass: one pass gives R=${rc2:-none} against R=$ra"; fi
    fi
fi
# a schematic with its ports in another order: the netlist must follow it
sed 's/^\.subckt batik__inv A Y VGND VNB VPB VPWR/.subckt batik__inv VPWR Y VGND A VNB VPB/' tests/cases/layout/inv.spice >"$W/inv_reordered.spice"
BATIK_CELLS="$W/inv/inv.mag=$W/inv_reordered.spice" BATIK_OUT=$W/pex_re magic_run batik/pex.tcl >"$W/pex_re.log" 2>&1
grep -q '^\.subckt inv VPWR Y VGND A VNB VPB$' "$W/pex_re/inv.pex.spice" 2>/dev/null \
    && echo "ok pex follows a reordered schematic's port order" || echo "FAIL pex reordered: $(grep -i subckt "$W/pex_re/inv.pex.spice" 2>&1 | head -1)"
lap "$t" pex

# --- 6. datasheet (inputs missing or present; into build/ only)
t=$(now)
if tclsh scripts/datasheet.tcl -out "$W/datasheet.md" -cells "$CELLDIR" -lef "$W/lef1/batik.lef" -pictures "$W/pictures" >"$W/datasheet.log" 2>&1 \
    && [ "$(grep -c '^| ' "$W/datasheet.md")" = "$((ncell+1))" ]; then
    echo "ok datasheet written, one row per cell ($ncell)"
else
    echo "FAIL datasheet: $(tail -2 "$W/datasheet.log")"
fi
tclsh scripts/datasheet.tcl -out "$W/datasheet2.md" -cells "$CELLDIR" -lef "$W/lef1/batik.lef" -pictures "$W/pictures" -norender >/dev/null 2>&1
cmp -s "$W/datasheet.md" "$W/datasheet2.md" && echo "ok datasheet regenerates identically" || echo "FAIL datasheet differs between runs"
tclsh scripts/datasheet.tcl -out "$W/datasheet_empty.md" -lef /nonexistent.lef -cells /nonexistent -lib /nonexistent.lib -pictures /nonexistent -norender >"$W/datasheet_empty.log" 2>&1 \
    && grep -q '^| inv_1 .* | - |$' "$W/datasheet_empty.md" && echo "ok datasheet with every input missing gives -" \
    || echo "FAIL datasheet with missing inputs: $(tail -1 "$W/datasheet_empty.log")"
lap "$t" datasheet
lap "$T0" total
exit 0
