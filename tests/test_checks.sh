#!/bin/bash
# tests/test_checks.sh -- the sign-off check harness (check/) on a known-good
# hand-painted inverter, on planted faults, and on every generator-built cell.
# Prints "ok NAME" / "FAIL NAME: why" (counted by tests/run)
# and "# time STAGE Ns" lines.
#
# Known good: tests/cases/layout/paint_inv.tcl + inv.spice must give Magic DRC
# 0 between taps, beside itself and its mirror (selfabut) and in the
# abutment array, KLayout 0, LVS match. (A fault only the mirror rows see is
# planted by tests/test_selfcheck.sh: poly_edge.patch.)
# Planted faults (check/damage.tcl), each must be caught:
#   spacing -> drc_magic and klayout; contact, swap, cut -> lvs;
#   width (schematic W changed: property error only) -> lvs.
# Built cells (build/cells/*/*.mag): all three checks, plus on built cells
# gt1_1 A<->B swapped, xnor2_1 inner node cut, dmlnand2b_1 CLK<->A swapped.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
W=$ROOT/build/tests/checks
rm -rf "$W"; mkdir -p "$W/good" "$W/dmg" "$W/drc" "$W/lvs"
now() { date +%s.%N; }
lap() { awk -v a="$1" -v b="$(now)" -v s="$2" 'BEGIN{printf "# time %s %.1fs\n", s, b-a}'; }
magic_run() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
T0=$(now)

# --- 1. the known-good inverter
t=$(now)
BATIK_OUT=$W/good magic_run tests/cases/layout/paint_inv.tcl >"$W/paint.log" 2>&1
lap "$t" paint_inv
if [ ! -s "$W/good/inv.mag" ]; then echo "FAIL paint_inv: no inv.mag (see $W/paint.log)"; exit 1; fi
INV=$W/good/inv.mag
INVSCH=$ROOT/tests/cases/layout/inv.spice

# --- built cells
built=()
for m in build/cells/*/*.mag; do
    [ -f "$m" ] || continue
    n=$(basename "$m" .mag)
    d=$(basename "$(dirname "$m")")
    { [ "$d" = "$n" ] || [ "batik__$d" = "$n" ]; } && built+=("$ROOT/$m")
done

# --- 2. planted faults (one Magic process)
jobs="{$INV {spacing contact swap cut} {A Y}}"
declare -A bexp=()          # damaged built cell name -> check that must catch it
for m in "${built[@]}"; do
    n=$(basename "$m" .mag)
    case "${n#batik__}" in
        gt1_1)       jobs="$jobs {$m swap {A B}}"; bexp[${n}__dmg_swap]=lvs ;;
        xnor2_1)     jobs="$jobs {$m cut {}}";     bexp[${n}__dmg_cut]=lvs ;;
        dmlnand2b_1) jobs="$jobs {$m swap {CLK A}}"; bexp[${n}__dmg_swap]=lvs ;;
    esac
done
t=$(now)
BATIK_JOBS="$jobs" BATIK_OUT=$W/dmg magic_run check/damage.tcl >"$W/damage.log" 2>&1
lap "$t" damage
grep -q '^DAMAGEDONE' "$W/damage.log" || echo "FAIL damage: run did not finish (see $W/damage.log)"
grep '^DAMAGEERROR' "$W/damage.log" | sed 's/^/FAIL damage: /'
# a planted fault that could not be made tests nothing: a failure
grep '^DAMAGE [a-z]* - ' "$W/damage.log" | sed 's/^DAMAGE \([a-z]*\) - /FAIL damage_\1: not made, /'
cp "$INV" "$W/dmg/inv__dmg_width.mag"          # same layout, schematic W changed
sed 's/W=0.65/W=0.70/' "$INVSCH" >"$W/dmg/inv_width.spice"

# --- 3. Magic DRC: wrappers + array in one process; damaged cells wrapped only
drcwrap=("$W/dmg/inv__dmg_spacing.mag")
for n in "${!bexp[@]}"; do [ -f "$W/dmg/$n.mag" ] && drcwrap+=("$W/dmg/$n.mag"); done
t=$(now)
BATIK_CELLS="$INV ${built[*]}" BATIK_WRAPONLY="${drcwrap[*]}" BATIK_OUT=$W/drc \
    magic_run check/drc_magic.tcl >"$W/drc/drc_magic.log" 2>&1
lap "$t" drc_magic
grep -q '^DRCDONE' "$W/drc/drc_magic.log" || echo "FAIL drc_magic: run did not finish"
grep '^DRCERROR' "$W/drc/drc_magic.log" | sed 's/^/FAIL drc_magic: /'
drc() { awk -v n="$1" '$1=="DRC" && $2==n {print $3; f=1} END{if(!f) print "none"}' "$W/drc/drc_magic.log"; }
drcline() { grep "^DRC $1 " "$W/drc/drc_magic.log" | head -1; }

# --- 4. KLayout: the kit deck once over the one GDS
t=$(now)
check/drc_klayout.sh "$W/drc/checks.gds" >"$W/drc/klayout.txt" 2>&1
krc=$?
lap "$t" klayout
[ $krc -eq 2 ] && echo "FAIL klayout: $(head -1 "$W/drc/klayout.txt")"
kl() { awk -v n="$1" '$1=="KLAYOUT" && $2==n {print $3; f=1} END{if(!f) print "none"}' "$W/drc/klayout.txt"; }
klline() { grep "^KLAYOUT $1 " "$W/drc/klayout.txt" | head -1; }

# --- 5. LVS: one extraction process, netgen in parallel
args=("$INV=$INVSCH")
for k in contact swap cut spacing; do args+=("$W/dmg/inv__dmg_$k.mag=$INVSCH"); done
args+=("$W/dmg/inv__dmg_width.mag=$W/dmg/inv_width.spice")
for m in "${built[@]}"; do args+=("$m"); done
for n in "${!bexp[@]}"; do
    b=${n%__dmg_*}; [ -f "$W/dmg/$n.mag" ] && args+=("$W/dmg/$n.mag=$ROOT/cells/${b#batik__}.spice")
done
t=$(now)
BATIK_OUT=$W/lvs check/lvs.sh "${args[@]}" >"$W/lvs/lvs.txt" 2>&1
lap "$t" lvs
grep '^LVS ERROR' "$W/lvs/lvs.txt" | sed 's/^/FAIL lvs: /'
lvs() { awk -v n="$1" '$1=="LVS" && $2==n {print $3; f=1} END{if(!f) print "none"}' "$W/lvs/lvs.txt"; }
lvsline() { grep "^LVS $1 " "$W/lvs/lvs.txt" | head -1; }

# --- verdicts: known good
[ "$(drc inv)" = 0 ] && echo "ok good_inv drc_magic between taps" || echo "FAIL good_inv drc_magic: $(drcline inv)"
[ "$(drc abut_array:inv)" = 0 ] && echo "ok good_inv drc_magic abutment" || echo "FAIL good_inv drc_magic abutment: $(drcline abut_array:inv)"
[ "$(drc selfabut:inv)" = 0 ] && echo "ok good_inv drc_magic beside itself and its mirror" || echo "FAIL good_inv drc_magic mirror: $(drcline selfabut:inv)"
[ "$(kl inv)" = 0 ] && [ "$(kl abut_array:inv)" = 0 ] && [ "$(kl selfabut:inv)" = 0 ] && echo "ok good_inv klayout" || echo "FAIL good_inv klayout: $(klline inv) / $(klline abut_array:inv)"
[ "$(lvs inv)" = match ] && echo "ok good_inv lvs" || echo "FAIL good_inv lvs: $(lvsline inv)"

# --- verdicts: planted faults on the inverter
caught() {  # NAME CHECKS... ; checks in {drc_magic klayout lvs}
    local n=$1 label=$2; shift 2; local by=() miss=()
    for c in "$@"; do
        case $c in
            drc_magic) v=$(drc "$n");  [ "$v" != 0 ] && [ "$v" != none ] ;;
            klayout)   v=$(kl "$n");   [ "$v" != 0 ] && [ "$v" != none ] ;;
            lvs)       v=$(lvs "$n");  [ "$v" = mismatch ] ;;
        esac
        if [ $? -eq 0 ]; then by+=("$c"); else miss+=("$c=$v"); fi
    done
    if [ ${#miss[@]} -eq 0 ]; then
        echo "ok $label caught by $(echo "${by[*]}" | sed 's/ / and /g')"
    else
        echo "FAIL $label: not caught by ${miss[*]}"
    fi
}
grep -q '^DAMAGE spacing /' "$W/damage.log" && caught inv__dmg_spacing damage_spacing drc_magic klayout
for k in contact swap cut; do
    grep -q "^DAMAGE $k .*inv__dmg_$k" "$W/damage.log" && caught inv__dmg_$k damage_$k lvs
done
caught inv__dmg_width damage_width_property lvs
# a damage that LVS must NOT see (layout connectivity unchanged): keeps LVS honest
[ "$(lvs inv__dmg_spacing)" = match ] && echo "ok damage_spacing connectivity unchanged: lvs match" \
    || echo "FAIL damage_spacing lvs: $(lvsline inv__dmg_spacing)"

# --- verdicts: planted faults on built cells
for n in "${!bexp[@]}"; do
    if [ -f "$W/dmg/$n.mag" ]; then caught "$n" "damage_$n" lvs; else echo "FAIL damage_$n: not made"; fi
done

# --- verdicts: built cells
if [ ${#built[@]} -eq 0 ]; then
    echo "FAIL built_cells: no build/cells/*/*.mag (make cells first)"
else
    for m in "${built[@]}"; do
        n=$(basename "$m" .mag)
        [ "$(drc "$n")" = 0 ] && echo "ok drc_magic $n" || echo "FAIL drc_magic $n: $(drcline "$n")"
        [ "$(drc "abut_array:$n")" = 0 ] && echo "ok drc_magic_abutment $n" || echo "FAIL drc_magic_abutment $n: $(drcline "abut_array:$n")"
        [ "$(drc "selfabut:$n")" = 0 ] && echo "ok drc_magic_mirror $n" || echo "FAIL drc_magic_mirror $n: $(drcline "selfabut:$n")"
        [ "$(kl "$n")" = 0 ] && [ "$(kl "abut_array:$n")" = 0 ] && [ "$(kl "selfabut:$n")" = 0 ] && echo "ok klayout $n" || echo "FAIL klayout $n: $(klline "$n") / $(klline "abut_array:$n") / $(klline "selfabut:$n")"
        [ "$(lvs "$n")" = match ] && echo "ok lvs $n" || echo "FAIL lvs $n: $(lvsline "$n")"
    done
fi
[ "$(drc abut_array)" = 0 ] && echo "ok abutment_array drc_magic" || echo "FAIL abutment_array drc_magic: $(drcline abut_array)"
[ "$(kl abut_array)" = 0 ] && echo "ok abutment_array klayout" || echo "FAIL abutment_array klayout: $(klline abut_array)"
[ "$(kl UNMAPPED)" = 0 ] && echo "ok klayout every error placed on a checked cell" || echo "FAIL klayout: $(klline UNMAPPED) errors on no checked cell (see $W/drc/klayout.txt)"
lap "$T0" total
exit 0
