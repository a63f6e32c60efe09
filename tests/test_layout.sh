#!/bin/bash
# tests/test_layout.sh -- layout generator end to end.
# Builds every cells/*.spice and tests/cases/layout_gen/*.spice (not bad_*) in
# parallel with bin/batik build, then checks them with the check/ harness:
#   Magic DRC drc(full) of each cell between kit tap cells and in the
#   abutment array (check/drc_magic.tcl), the kit's KLayout deck over the same
#   GDS (check/drc_klayout.sh), netgen LVS against the source schematic
#   (check/lvs.sh).  One line per cell: "ok NAME ..." or "FAIL NAME: why".
# Then the error path: bad inputs (a syntax error, a port that reaches no
# device, an nFET that would fold into fingers narrower than 0.42 um without
# the schematic asking for them) must exit non-zero with a message naming the cause and leave the
# output directory as it was.
# Env: BATIK_LAYOUT_ONLY="inv_1 nand2" restricts the cell set.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
OUT=$ROOT/build/tests/layout
rm -rf "$OUT"; mkdir -p "$OUT"
NPROC=$(nproc)

srcs=()
for f in cells/*.spice tests/cases/layout_gen/*.spice; do
    n=$(basename "$f" .spice)
    case "$n" in bad_*) continue ;; esac
    if [ -n "$BATIK_LAYOUT_ONLY" ] && ! [[ " $BATIK_LAYOUT_ONLY " == *" $n "* ]]; then continue; fi
    srcs+=("$f")
done

# ---- build, in parallel
printf '%s\n' "${srcs[@]}" | xargs -P "$NPROC" -I{} bash -c '
    f={}; n=$(basename "$f" .spice)
    # a library cell that make has built already is checked as built
    if [ "$(dirname "$f")" = cells ] && [ -f build/cells/$n/batik__$n.mag ]; then
        cp -r build/cells/$n "'"$OUT"'/$n" && echo 0 >"'"$OUT"'/$n.rc"; exit 0
    fi
    bin/batik build "$f" -o "'"$OUT"'/$n" >"'"$OUT"'/$n.log" 2>&1; echo $? >"'"$OUT"'/$n.rc"'

declare -A why sch
mags=(); lvsargs=()
for f in "${srcs[@]}"; do
    n=$(basename "$f" .spice)
    rc=$(cat "$OUT/$n.rc" 2>/dev/null || echo 99)
    mag=$(ls "$OUT/$n"/*.mag 2>/dev/null | head -1)
    if [ "$rc" != 0 ] || [ -z "$mag" ]; then
        why[$n]="build exit $rc: $(grep -m1 '^batik' "$OUT/$n.log")"
        continue
    fi
    mags+=("$mag"); lvsargs+=("$mag=$ROOT/$f")
done

if [ ${#mags[@]} -gt 0 ]; then
    BATIK_CELLS="${mags[*]}" BATIK_OUT="$OUT/drc" magic -dnull -noconsole \
        -rcfile "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc" check/drc_magic.tcl \
        </dev/null >"$OUT/drc.log" 2>&1
    grep -q '^DRCDONE' "$OUT/drc.log" || echo "FAIL drc_harness: check/drc_magic.tcl did not finish (see $OUT/drc.log)"
    check/drc_klayout.sh "$OUT/drc/checks.gds" >"$OUT/klayout.log" 2>&1
    BATIK_OUT="$OUT/lvs" check/lvs.sh "${lvsargs[@]}" >"$OUT/lvs.log" 2>&1
fi

for f in "${srcs[@]}"; do
    n=$(basename "$f" .spice)
    if [ -n "${why[$n]}" ]; then echo "FAIL $n: ${why[$n]}"; continue; fi
    mag=$(ls "$OUT/$n"/*.mag | head -1); c=$(basename "$mag" .mag)
    bad=""
    d=$(awk -v c="$c" '$1=="DRC" && $2==c {print $3}' "$OUT/drc.log")
    [ "$d" = 0 ] || bad="$bad magic-drc(taps)=${d:-none}"
    d=$(awk -v c="abut_array:$c" '$1=="DRC" && $2==c {print $3}' "$OUT/drc.log")
    [ "$d" = 0 ] || bad="$bad magic-drc(array)=${d:-none}"
    for k in "$c" "abut_array:$c"; do
        d=$(awk -v c="$k" '$1=="KLAYOUT" && $2==c {print $3}' "$OUT/klayout.log")
        [ -z "$d" ] || [ "$d" = 0 ] || bad="$bad klayout($k)=$d"
    done
    l=$(awk -v c="$c" '$1=="LVS" && $2==c {$1="";$2=""; print}' "$OUT/lvs.log" | sed 's/^ *//')
    [ "$l" = match ] || bad="$bad lvs=${l:-none}"
    info=$(awk '/^sites|^met1/ {printf "%s %s ", $1, $2}' "$OUT/$n"/*.route.txt 2>/dev/null)
    if [ -z "$bad" ]; then echo "ok $n ${info}"; else echo "FAIL $n:$bad (${info})"; fi
done
kt=$(awk '$1=="KLAYOUT" && $2=="TOTAL" {print $3}' "$OUT/klayout.log")
if [ "$kt" = 0 ]; then echo "ok klayout_total"; else echo "FAIL klayout_total: ${kt:-no result} (see $OUT/klayout.log)"; fi

# ---- the same cells merged as plain GDS (as a P&R GDS merge does), beside
# taps, themselves and the next cell, upright and mirrored: KLayout deck once
if [ ${#mags[@]} -gt 0 ]; then
    gdss=$(for m in "${mags[@]}"; do echo "${m%.mag}.gds"; done | tr '\n' ' ')
    klayout -b -r tests/cases/layout_gen/merge_rows.py -rd kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" \
        -rd tap=sky130_fd_sc_hd__tapvpwrvgnd_1 -rd cells="$gdss" -rd out="$OUT/plain_rows.gds" >"$OUT/plain_rows.log" 2>&1
    klayout -b -r "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" -rd input="$OUT/plain_rows.gds" \
        -rd top_cell=plain_rows -rd report="$OUT/plain_rows.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 >>"$OUT/plain_rows.log" 2>&1
    if [ ! -s "$OUT/plain_rows.lyrdb" ]; then echo "FAIL klayout_plain_rows: no report (see $OUT/plain_rows.log)"
    else
        ni=$(grep -c '<item>' "$OUT/plain_rows.lyrdb")
        if [ "$ni" = 0 ]; then echo "ok klayout_plain_rows ${#mags[@]} cells"
        else echo "FAIL klayout_plain_rows: $ni items: $(grep -o "<category>[^<]*</category>" "$OUT/plain_rows.lyrdb" | sort | uniq -c | tr -s ' \n' ' ')"; fi
    fi
fi

# ---- error path: bad input leaves the output directory untouched
for b in bad_syntax bad_unrouted_port bad_narrow_fold; do
    d=$OUT/err_$b; mkdir -p "$d"
    echo previous >"$d/batik__$b.mag"; echo previous >"$d/batik__$b.gds"
    before=$(cd "$d" && ls -A | sort | xargs md5sum)
    bin/batik build "tests/cases/layout_gen/$b.spice" -o "$d" >"$OUT/$b.out" 2>"$OUT/$b.err"; rc=$?
    after=$(cd "$d" && ls -A | sort | xargs md5sum)
    msg=$(grep -v '^ *$' "$OUT/$b.err" | tail -1)
    if [ $rc -eq 0 ]; then echo "FAIL $b: build succeeded"
    elif [ "$before" != "$after" ]; then echo "FAIL $b: output directory changed"
    elif ! grep -q "$b" "$OUT/$b.err"; then echo "FAIL $b: message does not name the input ($msg)"
    else echo "ok $b: exit $rc, '$msg'"; fi
done
# the fold that would make unasked-for narrow fingers names the device and the way out
grep -q "bad_narrow_fold.spice:6: XN: W=0.82 fits the row .* only as 2 fingers of 0.41 um, below 0.42 um; write nf=2" "$OUT/bad_narrow_fold.err" \
    && echo "ok bad_narrow_fold_names_cause" || echo "FAIL bad_narrow_fold_names_cause: $(tail -1 "$OUT/bad_narrow_fold.err")"
# an nFET written W=1.00 (wider than its row) folds into two 0.50 um
# fingers: the width rule's check divides it as a real, not as the integer 1
d=$OUT/fold_w1; rm -rf "$d"; mkdir -p "$d"
if ! bin/batik build tests/cases/layout_gen/fold_w1.spice -o "$d" >"$OUT/fold_w1.out" 2>&1; then
    echo "FAIL fold_w1: build refused: $(grep -v '^ *$' "$OUT/fold_w1.out" | tail -1)"
elif grep -q '^pitches columns 2 ' "$d/batik__fold_w1.route.txt"; then echo "ok fold_w1: W=1.00 nFET built as two fingers (2 columns)"
else echo "FAIL fold_w1: $(grep '^pitches' "$d/batik__fold_w1.route.txt")"; fi
# the unrouted port error must name the net
grep -q "port Z" "$OUT/bad_unrouted_port.err" && echo "ok bad_unrouted_port_names_net" \
    || echo "FAIL bad_unrouted_port_names_net: $(tail -1 "$OUT/bad_unrouted_port.err")"
