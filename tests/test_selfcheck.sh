#!/bin/bash
# tests/test_selfcheck.sh -- bin/batik build checks its own cell before it
# writes anything (batik/selfcheck.tcl: Magic drc(full) between kit taps and
# abutted to itself and to its mirror, netgen LVS against the input).
#
# Planted wrong builds: each patch under tests/cases/selfcheck/ (a deliberate
# test bug) is applied with --fuzz=0 to a copy of bin/, batik/ and check/;
# the copy builds one cell into a folder that already holds an older file:
#   drop_contact.patch (inv_1): refused by LVS;
#   swap_gates.patch   (gt1_1): refused by LVS;
#   poly_edge.patch    (inv_1): refused by the abutted DRC and not by the DRC
#                               of the cell alone (a poly shape 0.10 um from
#                               the side: 0.20 um beside its mirror, poly.2
#                               asks 0.21 um);
#   narrow_past.patch  (inv_1): a device drawn 1.5 % narrower than written,
#                               refused by LVS (property), not by DRC;
# each must exit 1 naming the cell and the check, and leave the folder as it
# was (the older file unchanged, nothing added). Just inside the limits the
# copy must build and pass: poly_edge_at_limit.patch (0.105 um: 0.21 um
# apart), narrow_inside.patch (0.8 % narrower, inside netgen's 1 %). The unpatched copy must
# build both cells (exit 0, self-check line in NAME.route.txt): the faults,
# not the copy, are what is refused. A patch that no longer applies fails.
# Checks that cannot run fail the build: check/lvs.sh removed, check/drc_magic.tcl
# cut short, a netgen that prints nothing and exits 0.
# --li1-only on a case that routes only with met1 must fail naming the net
# after its counted li1 attempts, none with met1, writing nothing; without
# it (the default) a case whose li1 attempts all fail is routed with met1
# after them, with one warning line naming the met1 nets.
# --no-check skips it (NAME.route.txt says so) and nothing in the Makefile,
# .ci/, scripts/, tests/ (but this file) or any other harness passes it.
# Every library cell and generality case built by `make test` carries the
# self-check's line; a generality case with met1 says so in one warning
# line naming the nets of its route.txt `met1` line.
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
T=$ROOT/build/tests/selfcheck; rm -rf "$T"; mkdir -p "$T"
P=tests/cases/selfcheck
export BATIK_JOBS=${BATIK_JOBS:-2}

# copy NAME PATCH|"" -> $T/NAME/ with bin/ batik/ check/, the patch applied
copy() {
    local d=$T/$1
    mkdir -p "$d" && cp -r bin batik check "$d/" || return 1
    [ -z "$2" ] && return 0
    patch -s --fuzz=0 -p1 -d "$d" < "$2" > "$T/$1.patch.log" 2>&1
}
# sentinel DIR: an output folder holding an older file
sentinel() { mkdir -p "$1"; echo "an older output" > "$1/older.txt"; }
untouched() {  # DIR -> 0 when it holds exactly the sentinel, unchanged
    [ "$(ls -A "$1")" = older.txt ] && [ "$(cat "$1/older.txt")" = "an older output" ]
}

# ---- the unpatched copy builds the test cells
copy plain "" || echo "FAIL selfcheck_copy: cannot copy bin/ batik/ check/"
for c in inv_1 gt1_1; do
    "$T/plain/bin/batik" build cells/$c.spice -o "$T/plain_out/$c" > "$T/plain_$c.log" 2>&1
    rc=$?
    rt=$T/plain_out/$c/batik__$c.route.txt
    if [ $rc -eq 0 ] && grep -q '^selfcheck drc 0 between kit taps, 0 beside itself and its mirror; lvs match$' "$rt" 2>/dev/null; then
        echo "ok selfcheck_clean_$c: built, self-check passed"
    else
        echo "FAIL selfcheck_clean_$c: exit $rc, $(grep -m1 '^batik: cell' "$T/plain_$c.log")"
    fi
done

# ---- planted wrong builds
# refused KIND PATCH CELL WANT [NOTWANT]
refused() {
    local k=$1 p=$2 c=$3 want=$4 notwant=$5
    if ! copy "$k" "$P/$p"; then echo "FAIL selfcheck_$k: $p does not apply: $(head -2 "$T/$k.patch.log" | tr '\n' ' ')"; return; fi
    head -1 "$P/$p" | grep -q '^DELIBERATE TEST BUG' || echo "FAIL selfcheck_$k: $p does not say first that it is a deliberate test bug"
    local out=$T/out_$k
    sentinel "$out"
    "$T/$k/bin/batik" build cells/$c.spice -o "$out" > "$T/$k.log" 2>&1
    local rc=$? msg
    msg=$(grep -m1 "^batik: cell $c: self-check refused the layout: " "$T/$k.log")
    if [ $rc -ne 1 ]; then echo "FAIL selfcheck_$k: exit $rc, not 1 ($T/$k.log)"
    elif [ -z "$msg" ]; then echo "FAIL selfcheck_$k: no refusal naming cell $c: $(grep -m1 '^batik:' "$T/$k.log")"
    elif ! grep -qF -- "$want" <<<"$msg"; then echo "FAIL selfcheck_$k: refused, but not by '$want': $msg"
    elif [ -n "$notwant" ] && grep -qF -- "$notwant" <<<"$msg"; then echo "FAIL selfcheck_$k: also '$notwant': $msg"
    elif ! untouched "$out"; then echo "FAIL selfcheck_$k: the output folder changed: $(ls -A "$out" | tr '\n' ' ')"
    else echo "ok selfcheck_$k: $c refused ($want), nothing written"
    fi
}
refused drop_contact drop_contact.patch inv_1 "netgen LVS against inv_1.spice: mismatch"
refused swap_gates swap_gates.patch gt1_1 "netgen LVS against gt1_1.spice: mismatch"
refused poly_edge poly_edge.patch inv_1 "Magic drc(full) abutted to itself and to its mirror" "between kit tap cells"
refused narrow_past narrow_past.patch inv_1 "netgen LVS against inv_1.spice: mismatch" "Magic"
# ... and the same faults just inside the limits must pass: the checks
# refuse what is past a rule, not what is near it
passes() {  # KIND PATCH CELL
    local k=$1 p=$2 c=$3
    if ! copy "$k" "$P/$p"; then echo "FAIL selfcheck_$k: $p does not apply: $(head -2 "$T/$k.patch.log" | tr '\n' ' ')"; return; fi
    head -1 "$P/$p" | grep -q '^DELIBERATE TEST BUG' || echo "FAIL selfcheck_$k: $p does not say first that it is a deliberate test bug"
    "$T/$k/bin/batik" build cells/$c.spice -o "$T/out_$k" > "$T/$k.log" 2>&1
    local rc=$?
    if [ $rc -eq 0 ] && grep -q '^selfcheck drc 0 between kit taps, 0 beside itself and its mirror; lvs match$' "$T/out_$k/batik__$c.route.txt" 2>/dev/null; then
        echo "ok selfcheck_$k: $c built, self-check passed"
    else
        echo "FAIL selfcheck_$k: exit $rc, $(grep -m1 '^batik: cell' "$T/$k.log")"
    fi
}
passes poly_edge_at_limit poly_edge_at_limit.patch inv_1
passes narrow_inside narrow_inside.patch inv_1

# ---- a check that cannot run is a refusal, never a pass
cant() {  # KIND WANT: the copy $T/KIND prepared by the caller
    local k=$1 want=$2 out=$T/out_$1
    sentinel "$out"
    PATH=${3:-$PATH} "$T/$k/bin/batik" build cells/inv_1.spice -o "$out" > "$T/$k.log" 2>&1
    local rc=$? msg
    msg=$(grep -m1 "^batik: cell inv_1: self-check refused the layout: " "$T/$k.log")
    if [ $rc -eq 1 ] && grep -qF -- "$want" <<<"$msg" && untouched "$out"; then
        echo "ok selfcheck_$k: refused ($want), nothing written"
    else
        echo "FAIL selfcheck_$k: exit $rc, $(grep -m1 '^batik:' "$T/$k.log")"
    fi
}
copy no_lvs "" && rm "$T/no_lvs/check/lvs.sh" && cant no_lvs "LVS could not run"
copy short_drc "" && head -40 check/drc_magic.tcl > "$T/short_drc/check/drc_magic.tcl" && cant short_drc "Magic DRC could not run"
# a netgen that prints nothing and exits 0
mkdir -p "$T/fakebin" && printf '#!/bin/sh\nexit 0\n' > "$T/fakebin/netgen" && chmod +x "$T/fakebin/netgen"
copy mute_netgen "" && cant mute_netgen "netgen LVS against inv_1.spice: mismatch (no netgen JSON)" "$T/fakebin:$PATH"

# ---- --no-check: skipped, said so; nothing that runs in CI passes it
bin/batik build cells/inv_1.spice -o "$T/nocheck" --no-check > "$T/nocheck.log" 2>&1
grep -q '^selfcheck skipped (--no-check)$' "$T/nocheck/batik__inv_1.route.txt" 2>/dev/null \
    && echo "ok selfcheck_nocheck: --no-check skips it and says so in route.txt" \
    || echo "FAIL selfcheck_nocheck: $(tail -1 "$T/nocheck.log")"
users=$(grep -rlF -- '--no-check' Makefile .ci scripts tests char bench flow spec 2>/dev/null | grep -v '^tests/test_selfcheck.sh$')
[ -z "$users" ] && echo "ok selfcheck_ci_never_skips: no --no-check outside this test" \
    || echo "FAIL selfcheck_ci_never_skips: --no-check in $(echo $users)"

# ---- --li1-only: a cell that routes only with met1 (mux2itg_1, 7 sites in
# its generality build, whose schematic even allows met1) is an error naming
# the net, after the counted attempts it lists, and nothing is written
o=$T/li1only; sentinel "$o"
bin/batik build tests/cases/generality/mux2itg_1.spice -o "$o" --li1-only --sites 7 > "$T/li1only.log" 2>&1
rc=$?
msg=$(grep -m1 '^batik: cell mux2itg_1: ' "$T/li1only.log")
k=$(grep -c '^batik: mux2itg_1: attempt order=[0-9]* met1=0 ' "$T/li1only.log")
k1=$(grep -c '^batik: mux2itg_1: attempt order=[0-9]* met1=1 ' "$T/li1only.log")
if [ $rc -eq 1 ] && [[ "$msg" =~ cannot\ route\ net\ [A-Z0-9]+\ in\ 7\ sites\ on\ li1\ alone\ \(--li1-only\)\ \(([0-9]+)\ layout\ attempts ]] \
   && [ "${BASH_REMATCH[1]}" -gt 0 ] && [ "$k1" = 0 ] && untouched "$o"; then
    echo "ok selfcheck_li1only: refused after ${BASH_REMATCH[1]} li1 attempts ($k attempt lines, none with met1), naming the net, nothing written"
else
    echo "FAIL selfcheck_li1only: exit $rc, $msg ($k li1 attempt lines, $k1 met1)"
fi

# ---- the default routing: li1 first, then met1 with one warning line.
# xor2tg_1's schematic without its allow-met1 line, at its routed width
# (--sites 8, to keep the test to a minute): every li1 attempt at 8 sites
# must come before the met1 one that routes, and the one warning line must
# name the nets of route.txt's met1 line
f=$T/xor2tg_default.spice
grep -v 'batik: allow-met1' tests/cases/generality/xor2tg_1.spice > "$f"
bin/batik build "$f" -o "$T/default" --sites 8 > "$T/default.log" 2>&1
rc=$?
rt=$T/default/batik__xor2tg_1.route.txt
m1=$(awk '$1=="met1"{print $2}' "$rt" 2>/dev/null)
w=$(grep -c '^batik: warning: cell xor2tg_1: met1 inside the cell for net' "$T/default.log")
k0=$(grep -c '^attempt order=[0-9]* met1=0 ' "$rt" 2>/dev/null)
win=$(grep -n ': routed$' "$rt" 2>/dev/null | head -1)
last0=$(grep -n '^attempt order=[0-9]* met1=0 ' "$rt" 2>/dev/null | tail -1 | cut -d: -f1)
if [ $rc -eq 0 ] && [ -n "$m1" ] && [ "$m1" != none ] && [ "$w" = 1 ] \
   && grep -q "^batik: warning: cell xor2tg_1: met1 inside the cell for nets\? $m1 (li1 alone could not route it)$" "$T/default.log" \
   && [ "$k0" -gt 0 ] && [[ "$win" == *"met1=1 "* ]] && [ "${win%%:*}" -gt "$last0" ]; then
    echo "ok selfcheck_default_routing: $k0 li1 attempt lines failed first, then met1 routed it (nets $m1), one warning line"
else
    echo "FAIL selfcheck_default_routing: exit $rc, met1 '$m1', $w warning line(s), $k0 li1 attempt lines, winner '${win#*:}'"
fi

# ---- every built cell carries the self-check's line
n=0; bad=()
for rt in build/cells/*/batik__*.route.txt build/generality/*/batik__*.route.txt; do
    [ -f "$rt" ] || continue
    n=$((n+1))
    grep -q '^selfcheck drc 0 between kit taps, 0 beside itself and its mirror; lvs match$' "$rt" || bad+=("$rt")
done
if [ $n -eq 0 ]; then echo "FAIL selfcheck_built: no build/cells/*/*.route.txt (make cells first)"
elif [ ${#bad[@]} -eq 0 ]; then echo "ok selfcheck_built: $n built cells passed their own self-check"
else echo "FAIL selfcheck_built: no self-check line in ${bad[*]}"; fi

# ---- met1 inside a cell: one warning line naming the route.txt met1 nets
nm=0
for rt in build/generality/*/batik__*.route.txt; do
    [ -f "$rt" ] || continue
    c=$(basename "$rt" .route.txt); c=${c#batik__}
    m1=$(awk '$1=="met1"{print $2}' "$rt")
    w=$(grep -c "^batik: warning: cell $c: met1 inside the cell for net" "build/generality/$c.log")
    if [ "$m1" = none ]; then
        [ "$w" = 0 ] || echo "FAIL selfcheck_met1_warning_$c: no met1 but $w warning line(s)"
        continue
    fi
    nm=$((nm+1))
    if [ "$w" = 1 ] && grep -q "^batik: warning: cell $c: met1 inside the cell for nets\? $m1 (" "build/generality/$c.log"; then
        echo "ok selfcheck_met1_warning_$c: one warning naming $m1"
    else
        echo "FAIL selfcheck_met1_warning_$c: $w warning line(s) for met1 nets $m1"
    fi
done
[ $nm -gt 0 ] || echo "FAIL selfcheck_met1_warning: no generality case routed with met1 (make generality-cells first)"
exit 0
