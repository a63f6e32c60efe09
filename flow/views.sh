# flow/views.sh -- sourced by flow/run.sh: finds batik's views unless given.
#   BATIK_LEF     LEF file(s): build/lef/batik.lef, lib/batik.lef, else build/cells/*/*.lef,
#                 else (BATIK_MAKE_LEF=1) written from build/cells/*/*.mag by batik/lef.tcl
#   BATIK_LIB     Liberty tt: build/lib/batik__tt_025C_1v80.lib, else lib/batik__tt_025C_1v80.lib
#   BATIK_LIB_SS  Liberty ss: same places, batik__ss_100C_1v60.lib
#   BATIK_GDS     GDS file(s): build/gds/batik.gds, else build/cells/*/*.gds
# Sets BATIK_VIEWS_OK=1 when every cell of cells/hd_neighbours.tsv (or of
# BATIK_NETLIST, when set) is a MACRO in
# the LEF, a cell in both Liberty files and a structure in the GDS files;
# otherwise BATIK_VIEWS_WHY says what is missing.
_first() { for f in "$@"; do [ -s "$f" ] && { echo "$f"; return; }; done; }
: "${BATIK_LEF:=$(_first "$root/build/lef/batik.lef" "$root/lib/batik.lef")}"
: "${BATIK_LEF:=$(ls "$root"/build/cells/*/*.lef 2>/dev/null | tr '\n' ' ')}"
# no LEF anywhere, but the cells' .mag are built: write the LEF with batik's own
# writer (batik/lef.tcl) into build/block/lef/ (only when BATIK_MAKE_LEF=1, as run.sh sets)
if [ -z "$BATIK_LEF" ] && [ "${BATIK_MAKE_LEF:-0}" = 1 ] && ls "$root"/build/cells/*/*.mag >/dev/null 2>&1; then
    mkdir -p "$root/build/block/lef"
    BATIK_CELLS="$(ls "$root"/build/cells/*/*.mag | tr '\n' ' ')" BATIK_OUT="$root/build/block/lef" \
        magic -dnull -noconsole -rcfile "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$root/batik/lef.tcl" </dev/null >"$root/build/block/lef/lef.log" 2>&1
    [ -s "$root/build/block/lef/batik.lef" ] && BATIK_LEF=$root/build/block/lef/batik.lef
fi
: "${BATIK_LIB:=$(_first "$root/build/lib/batik__tt_025C_1v80.lib" "$root/lib/batik__tt_025C_1v80.lib")}"
: "${BATIK_LIB_SS:=$(_first "$root/build/lib/batik__ss_100C_1v60.lib" "$root/lib/batik__ss_100C_1v60.lib")}"
: "${BATIK_GDS:=$(_first "$root/build/gds/batik.gds")}"
: "${BATIK_GDS:=$(ls "$root"/build/cells/*/*.gds 2>/dev/null | tr '\n' ' ')}"
export BATIK_LEF BATIK_LIB BATIK_LIB_SS BATIK_GDS
# the cells to check: those of BATIK_NETLIST if given, else all of hd_neighbours.tsv
if [ -n "$BATIK_NETLIST" ]; then
    BATIK_CELLS=$(grep -oE '^ *batik__[A-Za-z0-9_]+' "$BATIK_NETLIST" | sed 's/ *batik__//' | sort -u)
else
    BATIK_CELLS=$(ls "$root"/cells/*.spice | xargs -n1 basename | sed 's/\.spice$//')
fi
BATIK_VIEWS_WHY=""
for c in $BATIK_CELLS; do
    [ -n "$BATIK_LEF" ] && cat $BATIK_LEF 2>/dev/null | grep -q "^ *MACRO batik__$c *$" || BATIK_VIEWS_WHY+="lef:$c "
    for l in "$BATIK_LIB" "$BATIK_LIB_SS"; do
        [ -n "$l" ] && grep -Eq "cell *\(\"?batik__$c\"?\)" "$l" 2>/dev/null || { BATIK_VIEWS_WHY+="lib:$c "; break; }
    done
    [ -n "$BATIK_GDS" ] && cat $BATIK_GDS 2>/dev/null | grep -aq "batik__$c" || BATIK_VIEWS_WHY+="gds:$c "
done
BATIK_VIEWS_OK=0; [ -z "$BATIK_VIEWS_WHY" ] && BATIK_VIEWS_OK=1
