#!/bin/bash
# scripts/generality.sh OUT.tsv -- the generality cases (tests/cases/generality/:
# schematics of functions the library does not hold, written for this test,
# some with 0.36 um nFETs, some in M-card form) as a new user meets batik:
# each built by `make generality-cells` into build/generality/NAME/ (exit status
# and seconds in build/generality/NAME.rc), then, for the built ones, in one
# process each:
#   Magic drc(full) between kit tap cells, beside itself and its mirror, and
#   in an abutment array (check/drc_magic.tcl) and the kit's KLayout deck over the same GDS;
#   netgen LVS against the schematic in the kit's device form (check/lvs.sh,
#   check/kitform.tcl);
#   R+C extraction (batik/pex.tcl) and the functional proof at the spec's CI
#   corners (char/func.tcl -table cases.tsv: every input vector, against a
#   Verilog model generated from the table's function).
# Writes OUT.tsv, one row a case (columns below), its work in OUT.tsv's folder
# (generality/). A case that fails stays a row, its verdict column naming what
# failed; scripts/unmet.tcl lists it in reports/unmet.tsv. A check that could
# not run (no report, a harness crash) fails its case as well: never a pass.
# Exit 0 when every column could be decided, 1 when the harness itself broke.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
[ -n "$1" ] || { echo "usage: scripts/generality.sh OUT.tsv" >&2; exit 2; }
mkdir -p "$(dirname "$1")"; out=$(readlink -f "$1")
W=$(dirname "$out")/generality; rm -rf "$W"; mkdir -p "$W"/ref
G=tests/cases/generality; B=$ROOT/build/generality
MAGICRC=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc
tab=$G/cases.tsv
[ -f "$tab" ] || { echo "generality: no $tab" >&2; exit 1; }
cases=$(awk -F'\t' 'NR > 1 && NF && $1 !~ /^#/ {print $1}' "$tab")
[ -n "$cases" ] || { echo "generality: $tab lists no case" >&2; exit 1; }
declare -A why built
mags=(); lvsargs=(); pexargs=()
for c in $cases; do
    f=$G/$c.spice
    if [ ! -f "$f" ]; then why[$c]="no schematic"; continue; fi
    # the schematic in the kit's device form: LVS reference, pex/func port order
    if ! e=$(tclsh check/kitform.tcl "$f" "$W/ref/$c.spice" 2>&1); then why[$c]="schematic: $e"; continue; fi
    read -r rc secs < "$B/$c.rc" 2>/dev/null || rc=none
    mag=$B/$c/batik__$c.mag
    if [ "$rc" != 0 ] || [ ! -f "$mag" ]; then
        # the build's verdict line ("batik: cell NAME: ..."), else the first error line
        m=$(grep -m1 "^batik: cell $c: " "$B/$c.log" 2>/dev/null)
        [ -n "$m" ] || m=$(grep -m1 -E 'error|cannot|batik:' "$B/$c.log" 2>/dev/null)
        why[$c]="build exit $rc: $(echo "$m" | cut -c1-200)"
        continue
    fi
    built[$c]=1
    mags+=("$mag"); lvsargs+=("$mag=$ROOT/$f"); pexargs+=("$mag=$W/ref/$c.spice")
done

if [ ${#mags[@]} -gt 0 ]; then
    BATIK_CELLS="${mags[*]}" BATIK_OUT="$W/drc" magic -dnull -noconsole -rcfile "$MAGICRC" \
        check/drc_magic.tcl </dev/null >"$W/drc.log" 2>&1
    check/drc_klayout.sh "$W/drc/checks.gds" >"$W/klayout.log" 2>&1
    BATIK_OUT="$W/lvs" check/lvs.sh "${lvsargs[@]}" >"$W/lvs.log" 2>&1
    BATIK_CELLS="${pexargs[*]}" BATIK_OUT="$W/pex" magic -dnull -noconsole -rcfile "$MAGICRC" \
        batik/pex.tcl </dev/null >"$W/pex.log" 2>&1
    mkdir -p "$W/netlists"
    ok=()
    for c in "${!built[@]}"; do
        if [ -f "$W/pex/batik__$c.pex.spice" ]; then ln -sf "../pex/batik__$c.pex.spice" "$W/netlists/$c.spice"; ok+=("$c"); fi
    done
    if [ ${#ok[@]} -gt 0 ]; then
        NETLIST_DIR=$W/netlists tclsh char/func.tcl -table "$tab" -schematics "$W/ref" \
            -cells "${ok[*]}" -out "$W/func" >"$W/func.log" 2>&1
    fi
fi

# the hd neighbour's width in sites, every case's at once (the kit LEF read
# once): "CASE SITES", SITES "-" for an hd cell the LEF lacks
declare -A HDS
while read -r c n; do HDS[$c]=$n; done < <(tclsh <<EOF
source batik/template.tcl; source scripts/hd_sites.tcl
set s [hd_sites]
foreach line [lrange [split [string trim [read [open $tab]]] \n] 1 end] {
    lassign [split \$line \t] c hd
    if {\$c eq "" || [string match #* \$c]} continue
    set n 0
    foreach h [split \$hd +] { if {![dict exists \$s sky130_fd_sc_hd__\$h]} { set n -; break }; incr n [dict get \$s sky130_fd_sc_hd__\$h] }
    puts "\$c \$n"
}
EOF
)
harness=0
grep -q '^DRCDONE' "$W/drc.log" 2>/dev/null || { [ ${#mags[@]} -eq 0 ] || harness=1; }
{
printf 'case\tfunction\tdevices\tnfet036\tform\tbuild\tsites\thd_cell\thd_sites\tmet1_nets\tdrc\tlvs\tfunc_tt\tfunc_ss\tverdict\n'
tail -n +2 "$tab" | while IFS=$'\t' read -r c hd fn clk o ins n036 form issue; do
    [ -z "$c" ] || [ "${c:0:1}" = "#" ] && continue
    f=$G/$c.spice
    ndev=$(grep -ciE '^[[:space:]]*[mx]' "$f" 2>/dev/null || echo 0)
    hs=${HDS[$c]:--}
    if [ -z "${built[$c]}" ]; then
        printf '%s\t%s\t%s\t%s\t%s\tfail\t-\t%s\t%s\t-\t-\t-\t-\t-\t%s\n' "$c" "$fn" "$ndev" "$n036" "$form" "$hd" "$hs" "${why[$c]}"
        continue
    fi
    rt=$B/$c/batik__$c.route.txt
    sites=$(awk '$1=="sites"{print $2}' "$rt"); m1=$(awk '$1=="met1"{print $2}' "$rt")
    bad=()
    n="batik__$c"
    d1=$(awk -v c="$n" '$1=="DRC" && $2==c {print $3}' "$W/drc.log")
    d2=$(awk -v c="abut_array:$n" '$1=="DRC" && $2==c {print $3}' "$W/drc.log")
    k1=$(awk -v c="$n" '$1=="KLAYOUT" && $2==c {print $3}' "$W/klayout.log")
    k2=$(awk -v c="abut_array:$n" '$1=="KLAYOUT" && $2==c {print $3}' "$W/klayout.log")
    d3=$(awk -v c="selfabut:$n" '$1=="DRC" && $2==c {print $3}' "$W/drc.log")
    k3=$(awk -v c="selfabut:$n" '$1=="KLAYOUT" && $2==c {print $3}' "$W/klayout.log")
    kt=$(awk '$1=="KLAYOUT" && $2=="TOTAL" {print $3}' "$W/klayout.log")
    # lyrdb.tcl prints only cells with errors; the run must have ended (TOTAL)
    [ -n "$kt" ] || k1=none
    # (alone between taps / in the array / beside itself and its mirror)
    drc="magic ${d1:-none}/${d2:-none}/${d3:-none} klayout ${k1:-0}/${k2:-0}/${k3:-0}"
    [ "$d1" = 0 ] && [ "$d2" = 0 ] && [ "$d3" = 0 ] && [ "${k1:-0}" = 0 ] && [ "${k2:-0}" = 0 ] && [ "${k3:-0}" = 0 ] && drc=clean || bad+=("drc $drc")
    lvs=$(awk -v c="$n" '$1=="LVS" && $2==c {$1="";$2=""; print}' "$W/lvs.log" | sed 's/^ *//')
    [ "$lvs" = match ] || { bad+=("lvs ${lvs:-no verdict}"); lvs=${lvs:-none}; lvs=${lvs%% (*}; }
    ft=$(awk -v c="$c" '$2=="func" && $3==c && $4 ~ /^tt/ {print ($1=="ok" ? "pass" : "fail")}' "$W/func.log" 2>/dev/null)
    fs=$(awk -v c="$c" '$2=="func" && $3==c && $4 ~ /^ss/ {print ($1=="ok" ? "pass" : "fail")}' "$W/func.log" 2>/dev/null)
    if grep -q "^PEXERROR batik__$c " "$W/pex.log" 2>/dev/null || [ ! -f "$W/netlists/$c.spice" ]; then
        bad+=("pex: $(grep -m1 "batik__$c" "$W/pex.log" | cut -c1-120)")
    fi
    [ "$ft" = pass ] || bad+=("func tt ${ft:-not run}")
    [ "$fs" = pass ] || bad+=("func ss ${fs:-not run}")
    v=pass; [ ${#bad[@]} -eq 0 ] || v=$(IFS=';'; echo "${bad[*]}")
    printf '%s\t%s\t%s\t%s\t%s\tok\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$c" "$fn" "$ndev" "$n036" "$form" \
        "$sites" "$hd" "$hs" "$m1" "$drc" "$lvs" "${ft:--}" "${fs:--}" "$v"
done
} > "$out.tmp" && mv "$out.tmp" "$out" || exit 1
exit $harness
