#!/bin/bash
# flow/signoff_drc.sh -- DRC of the routed block's merged GDS, both decks at once.
#   flow/signoff_drc.sh GDS OUTDIR [TOP]
# - Magic, style drc(full), counted from `drc listall why`      (flow/drc_magic.tcl)
# - the kit's KLayout deck sky130A_mr.drc, feol+beol+offgrid, items counted
#   in the lyrdb per category
# Prints "DRC magic N [rules]", "DRC klayout N [rules]", "DRC TIME magic Xs klayout Ys".
# Exit 0 both clean, 1 violations, 2 tool failure. No rule is waived.
here=$(cd "$(dirname "$0")" && pwd)
gds=$(readlink -f "$1"); out=$(mkdir -p "$2" && cd "$2" && pwd); top=${3:-batik_pcu}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$gds" ] || { echo "DRC ERROR no GDS '$1'"; exit 2; }
rm -f "$out/klayout.lyrdb" "$out/magic_drc.log" "$out/klayout.log"
t0=$(date +%s.%N)
( cd "$out" && BATIK_GDS=$gds BATIK_TOP=$top magic -dnull -noconsole -rcfile "$RC" \
    "$here/drc_magic.tcl" </dev/null >"$out/magic_drc.log" 2>&1; date +%s.%N >"$out/magic.t1" ) &
( klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$out/klayout.lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 >"$out/klayout.log" 2>&1; echo $? >"$out/klayout.rc"; date +%s.%N >"$out/klayout.t1" ) &
wait
rc=0
m=$(grep -a '^MAGICDRC ' "$out/magic_drc.log")
if ! grep -aq '^MAGICDRCDONE' "$out/magic_drc.log" || [ -z "$m" ] || grep -aq '^MAGICDRCERROR' "$out/magic_drc.log"; then
    echo "DRC ERROR magic run failed (see $out/magic_drc.log)"; rc=2
else
    set -- $m; n=$2; shift 2
    echo "DRC magic $n $*"
    [ "$n" = 0 ] || rc=1
fi
if [ "$(cat "$out/klayout.rc")" != 0 ] || ! grep -q '<report-database>' "$out/klayout.lyrdb" 2>/dev/null; then
    echo "DRC ERROR klayout run failed (see $out/klayout.log)"; rc=2
else
    # items per category (the <category> element of each <item>)
    k=$(awk '/<item>/{it=1} it && /<category>/{gsub(/.*<category>|<\/category>.*|\047/,""); c[$0]++; it=0}
             END{for (r in c) printf "%s x%d; ", r, c[r]}' "$out/klayout.lyrdb")
    n=$(tr -d '\n' <"$out/klayout.lyrdb" | grep -o '<item>' | wc -l)
    echo "DRC klayout $n ${k%; }"
    [ "$n" = 0 ] || { [ $rc = 2 ] || rc=1; }
fi
awk -v a="$t0" -v b="$(cat "$out/magic.t1")" -v c="$(cat "$out/klayout.t1")" \
    'BEGIN{printf "DRC TIME magic %.1fs klayout %.1fs\n", b-a, c-a}'
exit $rc
