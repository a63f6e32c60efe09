#!/bin/bash
# check/lvs.sh -- LVS of cells: one Magic process extracts all (check/lvs.tcl),
# then netgen per cell in parallel, judged by check/lvs_judge.tcl.
#   check/lvs.sh LAYOUT.mag[=SCHEMATIC.spice] ...
# The schematic defaults to cells/NAME.spice (NAME = the .mag name); the
# reference is its first .subckt (batik__NAME preferred) in the kit's device
# form, written by check/kitform.tcl into the work dir as NAME.ref.spice.  Work dir: $BATIK_OUT
# (default build/checks/lvs).  Prints "LVS NAME match|mismatch (why)" per cell
# and "LVS TIME extract Xs netgen Ys".  Exit 0 all match, 1 any mismatch, 2 tool failure.
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
PDK_ROOT=${PDK_ROOT:-/opt/pdk}; export PDK_ROOT
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl

if [ "$1" = "--one" ]; then      # --one NAME SCH SUBCKT OUT   (one netgen run)
    n=$2; sch=$3; sub=$4; out=$5
    cd "$out" || exit 2
    rm -f "$n.lvs.txt" "$n.lvs.json"
    netgen -batch lvs "$n.spice $n" "$sch $sub" "$setup" "$n.lvs.txt" -json >"$n.netgen.log" 2>&1
    # netgen names the JSON after the text report
    [ -f "$n.lvs.json" ] || { [ -f "$n.json" ] && mv "$n.json" "$n.lvs.json"; }
    tclsh "$here/lvs_judge.tcl" "$n" "$n.lvs.json" "$n.lvs.txt" > "$n.verdict"
    # netgen matches pins by name; the order of the .subckt line is what a
    # SPICE instance connects by, and batik makes the layout's ports in the
    # schematic's order (batik/pins.tcl): the two orders must be equal too
    ports() { sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "$1" | awk -v s="$2" \
        'tolower($1) == ".subckt" && tolower($2) == tolower(s) {o = ""; for (k = 3; k <= NF; k++) {if ($k ~ /=/) break; o = o " " toupper($k)}; print o; exit}'; }
    pl=$(ports "$n.spice" "$n"); ps=$(ports "$sch" "$sub")
    if grep -q ' match$' "$n.verdict" && [ "$pl" != "$ps" ]; then
        echo "LVS $n mismatch (port order: layout$pl, schematic$ps)" > "$n.verdict"
    fi
    exit 0
fi

out=$(mkdir -p "${BATIK_OUT:-$root/build/checks/lvs}" && cd "${BATIK_OUT:-$root/build/checks/lvs}" && pwd)
mags=(); jobs=(); rc0=0
for a in "$@"; do
    mag=${a%%=*}; sch=${a#*=}; [ "$sch" = "$a" ] && sch=""
    mag=$(readlink -f "$mag"); n=$(basename "$mag" .mag)
    [ -n "$sch" ] || sch=$root/cells/${n#batik__}.spice
    sch=$(readlink -f "$sch")
    if [ ! -f "$sch" ]; then echo "LVS $n mismatch (no schematic $sch)"; rc0=1; continue; fi
    # the reference: the schematic as written, in the kit's device form
    # (check/kitform.tcl: X cards, narrow nFETs by the kit's name, microns)
    ref=$out/$n.ref.spice
    if ! err=$(tclsh "$here/kitform.tcl" "$sch" "$ref" 2>&1); then
        echo "LVS $n mismatch (schematic not read: $err)"; rc0=1; continue
    fi
    sub=$(awk 'tolower($1)==".subckt"{print $2}' "$ref" | grep -x "batik__${n#batik__}" | head -1)
    [ -n "$sub" ] || sub=$(awk 'tolower($1)==".subckt"{print $2; exit}' "$ref")
    mags+=("$mag"); jobs+=("$n $ref $sub")
done
[ ${#mags[@]} -gt 0 ] || { echo "LVS nothing to check"; exit 2; }

t0=$(date +%s.%N)
BATIK_CELLS="${mags[*]}" BATIK_OUT="$out" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/lvs.tcl" \
    </dev/null >"$out/extract.log" 2>&1
t1=$(date +%s.%N)
grep -q '^EXTRACTDONE' "$out/extract.log" || { echo "LVS ERROR extraction run failed (see $out/extract.log)"; exit 2; }
grep '^EXTRACT .* fail' "$out/extract.log"

printf '%s\n' "${jobs[@]}" | xargs -P "$(nproc)" -L 1 bash -c '"$0" --one "$1" "$2" "$3" "'"$out"'"' "$here/lvs.sh"
t2=$(date +%s.%N)
rc=$rc0
for j in "${jobs[@]}"; do
    n=${j%% *}
    if [ -s "$out/$n.verdict" ]; then cat "$out/$n.verdict"; else echo "LVS $n mismatch (no verdict)"; fi
    grep -q ' match$' "$out/$n.verdict" 2>/dev/null || rc=1
done
awk -v a="$t0" -v b="$t1" -v c="$t2" 'BEGIN{printf "LVS TIME extract %.1fs netgen %.1fs\n", b-a, c-b}'
exit $rc
