#!/bin/bash
# tests/test_lionly.sh -- issue 17: the static cells route on li1 alone.
# 1. For each cell of CELLS: its GDS (build/cells/C/batik__C.gds as make
#    builds it; else bin/batik build into build/tests/lionly/C) has met1 and
#    mcon only inside the two rail bands, half-height template `rail
#    met1_width`/2 around y=0 and y=`height`, full cell width, and both rails
#    are there (check/lionly.py); its schematic does not opt in to met1
#    (batik::spice::read's allow_met1 is 0: no "* batik: allow-met1" line).
#    A cell not yet routed on li1 alone (xor2_2, xnor2_2 today) opts in to
#    met1 and must be listed in reports/unmet.tsv ("C nets on met1 inside
#    the cell", the build's count, issue 17): the one list of figures not
#    yet met.  One "ok lionly_C" / "FAIL lionly_C: why" line per cell.
# 2. Planted GDS copies (tests/cases/lionly/plant.py) must fail the GDS check:
#    a met1 rectangle in the middle of the cell, a met1 rectangle one grid
#    step past a rail band's edge, an mcon in the middle, an mcon one grid
#    step past a rail band, a cell without its VGND rail; a met1 rectangle
#    ending exactly at the band's edge must pass.
# 3. The narrow-width gate: xor2_1 is routed W sites wide (its route.txt);
#    with --li1-only --sites W-1 the build exits 1, says "cannot route ... in W-1 sites
#    ... li1 alone" and writes nothing: a new output directory gets no
#    .mag/.gds, one holding the good W-site build (the one of 1., copied)
#    stays byte-identical.  --sites W succeeds: shown on inv_1 (a second
#    xor2_1 build would only repeat the attempts of 1.).
#    3b: the same where the router, not the placement, sets the width: aoi21
#    (tests/cases/layout_gen) places narrower than it routes; one site less
#    than it routes must fail in the router with --li1-only ("cannot route
#    net ... in N sites on li1 alone"), not with a met1 wire (without the
#    option the build would go on to met1 inside the cell: README, Routing).
# 4. The schematic opt-in (batik/spice.tcl): tests/cases/lionly/allow.spice
#    ("* batik: allow-met1 -- why") reads allow_met1 1, noallow.spice (the same
#    inverter without the line) 0, allowx.spice ("allow-met1x") 0.
# 5. A bad option: --sites x exits 2 with a message naming --sites.
# Env: BATIK_LIONLY_CELLS="inv_1 xor2_1" restricts the cell set of 1;
# BATIK_LIONLY_NOBUILD=1: a cell make has not built is a FAIL, not built here.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
OUT=$ROOT/build/tests/lionly
rm -rf "$OUT"; mkdir -p "$OUT"
CELLS=${BATIK_LIONLY_CELLS:-inv_1 buf_1 gt1_1 xor2_1 xnor2_1 xor2_2 xnor2_2}
NARROW=xor2_1

# the template's numbers (um), from batik/template.tcl only
read -r H RAIL GRID MCON <<<"$(echo 'source batik/template.tcl
    puts "[batik::t height] [batik::t rail met1_width] [batik::t grid] [batik::t rules mcon]"' | tclsh)"
[ -n "$MCON" ] || { echo "FAIL lionly_template: cannot read height/rail/grid/mcon from batik/template.tcl"; exit 0; }

# allow FILE -> allow_met1 of the schematic as batik reads it (or "error: ...")
allow() {
    printf 'source batik/template.tcl; source batik/spice.tcl
        if {[catch {puts [dict get [batik::spice::read {%s}] allow_met1]} e]} {puts "error: $e"}' "$1" | tclsh 2>&1
}
# lionly GDS CELL -> check/lionly.py's output; its exit status
lionly() {
    klayout -b -r check/lionly.py -rd gds="$1" -rd cell="$2" -rd height="$H" -rd rail="$RAIL" 2>&1
}

# ---- 1. the cells
declare -A gdsof dirof
for c in $CELLS; do
    bad=""
    a=$(allow cells/$c.spice)
    [ "$a" = 0 ] || bad="$bad schematic allow_met1=$a (a '* batik: allow-met1' line);"
    dir=build/cells/$c; src="make-built"
    if [ ! -s "$dir/batik__$c.gds" ] && [ -n "$BATIK_LIONLY_NOBUILD" ]; then
        echo "FAIL lionly_$c:$bad no $dir/batik__$c.gds (make cells; BATIK_LIONLY_NOBUILD: not built here)"
        continue
    elif [ ! -s "$dir/batik__$c.gds" ]; then
        dir=$OUT/$c; src="built here"
        bin/batik build cells/$c.spice -o "$dir" >"$OUT/$c.log" 2>&1; rc=$?
        if [ $rc -ne 0 ] || [ ! -s "$dir/batik__$c.gds" ]; then
            echo "FAIL lionly_$c:$bad build exit $rc: $(grep -m1 '^batik' "$OUT/$c.log")"
            continue
        fi
    fi
    gds=$dir/batik__$c.gds; gdsof[$c]=$gds; dirof[$c]=$dir
    out=$(lionly "$gds" batik__$c) || bad="$bad $(echo "$out" | grep FAULT | sed 's/^FAULT //' | head -5 | tr '\n' ';')"
    info=$(awk '/^sites|^met1/ {printf "%s %s ", $1, $2}' "$dir/batik__$c.route.txt" 2>/dev/null)
    # a cell not yet routed on li1 alone opts in to met1 in its schematic and
    # is a row of the one list of unmet figures, with the number of nets the
    # build put on met1 (not a pass: the figure stays listed until it is met)
    m1=$(awk '$1=="met1" {print $2}' "$dir/batik__$c.route.txt" 2>/dev/null)
    n1=$([ "$m1" = none ] && echo 0 || echo "$m1" | tr ',' '\n' | grep -c .)
    row=$(awk -F'\t' -v f="$c nets on met1 inside the cell" '$1 == f {print $3 " " $4}' reports/unmet.tsv 2>/dev/null)
    if [ "$a" = 1 ] && [ "$n1" -gt 0 ] && [ "$row" = "$n1 17" ]; then
        echo "ok lionly_$c ($src): not yet li1 alone, $n1 nets on met1 ($m1): reports/unmet.tsv lists it (issue 17)"
    elif [ -z "$bad" ]; then echo "ok lionly_$c ($src) ${info}$(echo "$out" | sed -n 's/^ok lionly [^:]*: //p')"
    else echo "FAIL lionly_$c ($src):$bad${row:+ (reports/unmet.tsv: $row)}"; fi
done

# ---- 2. planted GDS copies
base=${gdsof[$NARROW]}; bc=$NARROW
if [ -z "$base" ]; then for c in $CELLS; do [ -n "${gdsof[$c]}" ] && { base=${gdsof[$c]}; bc=$c; break; }; done; fi
if [ -z "$base" ]; then
    echo "FAIL planted_lionly: no cell GDS to plant into"
else
    # KIND:what the fault must name
    for k in "m1_mid:met1 68/20" "m1_edge:met1 68/20" "mcon_mid:mcon 67/44" "mcon_edge:mcon 67/44" "no_rail:rail VGND"; do
        how=${k%%:*}; want=${k#*:}; p=$OUT/planted_$how.gds
        klayout -b -r tests/cases/lionly/plant.py -rd src="$base" -rd dst="$p" -rd cell=batik__$bc -rd how=$how \
            -rd height="$H" -rd rail="$RAIL" -rd grid="$GRID" -rd mcon="$MCON" >"$OUT/planted_$how.log" 2>&1
        if [ ! -s "$p" ]; then echo "FAIL planted_lionly_$how: no planted copy ($(tail -1 "$OUT/planted_$how.log"))"; continue; fi
        if out=$(lionly "$p" batik__$bc); then echo "FAIL planted_lionly_$how: not caught ($out)"
        elif echo "$out" | grep '^FAULT' | grep -q "$want"; then echo "ok planted_lionly_$how: $(echo "$out" | grep -m1 "$want" | sed 's/^FAULT //')"
        else echo "FAIL planted_lionly_$how: fault does not name '$want': $(echo "$out" | head -2 | tr '\n' ' ')"; fi
    done
    # the band's edge itself is inside
    p=$OUT/planted_ok_edge.gds
    klayout -b -r tests/cases/lionly/plant.py -rd src="$base" -rd dst="$p" -rd cell=batik__$bc -rd how=ok_edge \
        -rd height="$H" -rd rail="$RAIL" -rd grid="$GRID" -rd mcon="$MCON" >"$OUT/planted_ok_edge.log" 2>&1
    if [ -s "$p" ] && out=$(lionly "$p" batik__$bc); then echo "ok lionly_rail_edge_inside: $out"
    else echo "FAIL lionly_rail_edge_inside: met1 ending at the band's edge rejected: $(echo "$out" | head -2 | tr '\n' ' ')"; fi
fi

# ---- 3. the narrow-width gate
rt=${dirof[$NARROW]}/batik__$NARROW.route.txt
W=$(awk '$1=="sites" {print $2; exit}' "$rt" 2>/dev/null)
if ! [[ "$W" =~ ^[0-9]+$ ]]; then
    echo "FAIL narrow_$NARROW: no routed width (no 'sites W' line in $rt)"
else
    N=$((W - 1)); G=$OUT/good
    # the good W-site build: the one checked above (it was built W sites wide)
    cp -r "${dirof[$NARROW]}" "$G"
    echo "note sites_W_$NARROW: the good build is ${dirof[$NARROW]#$ROOT/} ($W sites), copied, not rebuilt"
    # --sites W itself succeeds (on the smallest cell, to keep the test quick)
    c=inv_1; w=$(awk '$1=="sites" {print $2; exit}' "${dirof[$c]}/batik__$c.route.txt" 2>/dev/null)
    if ! [[ "$w" =~ ^[0-9]+$ ]]; then echo "FAIL sites_W_$c: no routed width of $c"
    else
        bin/batik build cells/$c.spice -o "$OUT/sites_$c" --sites $w >"$OUT/sites_$c.out" 2>"$OUT/sites_$c.err"; rc=$?
        gw=$(awk '$1=="sites" {print $2; exit}' "$OUT/sites_$c/batik__$c.route.txt" 2>/dev/null)
        if [ $rc -eq 0 ] && [ -s "$OUT/sites_$c/batik__$c.gds" ] && [ "$gw" = "$w" ]; then
            echo "ok sites_W_$c: --sites $w builds, $gw sites"
        else
            echo "FAIL sites_W_$c: --sites $w exit $rc, sites ${gw:-none}: $(grep -m1 '^batik' "$OUT/sites_$c.err")"
        fi
    fi
    cp -a "$G" "$OUT/good.before"
    # into a new directory, then into the one holding the good build
    bin/batik build cells/$NARROW.spice -o "$OUT/narrow" --li1-only --sites $N >"$OUT/narrow.out" 2>"$OUT/narrow.err"; rc=$?
    bin/batik build cells/$NARROW.spice -o "$G" --li1-only --sites $N >"$OUT/narrow_good.out" 2>"$OUT/narrow_good.err"; rc2=$?
    msg=$(grep -v '^ *$' "$OUT/narrow.err" | tail -1)
    [ $rc -eq 1 ] && [ $rc2 -eq 1 ] && echo "ok narrow_exit_$NARROW: --sites $N exits 1" \
        || echo "FAIL narrow_exit_$NARROW: --sites $N exits $rc (new dir), $rc2 (good dir), want 1: $msg"
    miss=""
    for s in "cannot route" "in $N sites" "li1 alone"; do grep -qF "$s" "$OUT/narrow.err" || miss="$miss '$s'"; done
    [ -z "$miss" ] && echo "ok narrow_message_$NARROW: $msg" \
        || echo "FAIL narrow_message_$NARROW: stderr of --sites $N lacks$miss: $msg"
    left=$(find "$OUT/narrow" \( -name '*.mag' -o -name '*.gds' \) 2>/dev/null | head -3 | tr '\n' ' ')
    [ -z "$left" ] && echo "ok narrow_nothing_written_$NARROW: no .mag/.gds in a new directory" \
        || echo "FAIL narrow_nothing_written_$NARROW: --sites $N wrote $left"
    d=$(diff -r "$OUT/good.before" "$G" 2>&1 | head -3 | tr '\n' ' ')
    [ -z "$d" ] && echo "ok narrow_dir_unchanged_$NARROW: the $W-site build in $G byte-identical after --sites $N" \
        || echo "FAIL narrow_dir_unchanged_$NARROW: --sites $N changed the good build: $d"
fi

# ---- 3b. the same gate where the router, not the placement, sets the width:
# aoi21 (a cell never seen by the library) places in fewer sites than it
# routes in; with --sites one narrower than it routes the placement exists
# and the router must fail on li1 alone (--li1-only), naming the net -- not
# fall back to a met1 wire
A=tests/cases/layout_gen/aoi21.spice
bin/batik build $A -o "$OUT/aoi21" >"$OUT/aoi21.out" 2>&1
rt=$OUT/aoi21/batik__aoi21.route.txt
read -r _ _ wo _ wp _ wf _ <<<"$(grep '^width ' "$rt" 2>/dev/null)"
if ! [[ "$wf" =~ ^[0-9]+$ ]]; then echo "FAIL narrow_route_aoi21: no width line in $rt"
elif [ "$wp" -ge "$wf" ]; then echo "FAIL narrow_route_aoi21: routing adds no site (place $wp, final $wf): no narrower placement to plant"
else
    N=$((wf - 1))
    bin/batik build $A -o "$OUT/aoi21_narrow" --li1-only --sites $N >"$OUT/aoi21_narrow.out" 2>"$OUT/aoi21_narrow.err"; rc=$?
    msg=$(grep '^batik: cell aoi21: cannot' "$OUT/aoi21_narrow.err" | tail -1)
    miss=""
    for s in "cannot route net" "in $N sites" "li1 alone"; do echo "$msg" | grep -qF "$s" || miss="$miss '$s'"; done
    left=$(find "$OUT/aoi21_narrow" \( -name '*.mag' -o -name '*.gds' \) 2>/dev/null | head -1)
    if [ $rc -eq 1 ] && [ -z "$miss" ] && [ -z "$left" ]; then echo "ok narrow_route_aoi21: placed in $wp, routed in $wf; --sites $N: $msg"
    else echo "FAIL narrow_route_aoi21: --sites $N exit $rc, missing$miss, wrote '${left}': $msg"; fi
fi

# ---- 4. the schematic opt-in, as batik/spice.tcl reads it
for k in allow:1 noallow:0 allowx:0; do
    f=tests/cases/lionly/${k%:*}.spice; want=${k#*:}; a=$(allow $f)
    [ "$a" = "$want" ] && echo "ok allow_met1_${k%:*}: $f allow_met1 $a" \
        || echo "FAIL allow_met1_${k%:*}: $f allow_met1 '$a', want $want"
done

# ---- 5. a bad --sites value
bin/batik build cells/inv_1.spice -o "$OUT/badopt" --sites x >"$OUT/badopt.out" 2>"$OUT/badopt.err"; rc=$?
msg=$(grep -v '^ *$' "$OUT/badopt.err" | tail -1)
if [ $rc -eq 2 ] && grep -q -- '--sites' "$OUT/badopt.err"; then echo "ok bad_sites_option: exit 2, '$msg'"
else echo "FAIL bad_sites_option: exit $rc (want 2), '$msg'"; fi
