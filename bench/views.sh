#!/bin/bash
# bench/views.sh -- the views of the batik cells a bench netlist uses.
#   bench/views.sh OUTDIR CELL...        (CELL without the batik__ prefix)
# A cell of cells/ takes the project's build: build/cells/NAME/*.gds, its MACRO
# from build/lef/batik.lef, its Liberty group from
# build/lib/batik__tt_025C_1v80.lib. A cell still in cells/wip/ is built here
# (bin/batik build -> OUTDIR/cells/NAME), its LEF written by batik/lef.tcl, and
# its Liberty group is a stand-in copied from the library cell of the same
# function and clock level (cells/hd_neighbours.tsv) with the area of its own
# LEF: it only lets OpenROAD place and route the cell; no figure of the
# benchmark comes from Liberty (they come from ngspice on the extraction).
# Writes OUTDIR/views.env (BENCH_LEF, BENCH_LIB, BENCH_GDS, BENCH_SCH: the
# hand-written schematic of each cell) and prints "VIEWS ok" or "VIEWS FAIL why".
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
out=$(mkdir -p "$1" && cd "$1" && pwd); shift
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
LIBTT=$root/build/lib/batik__tt_025C_1v80.lib; [ -s "$LIBTT" ] || LIBTT=$root/lib/batik__tt_025C_1v80.lib
LEF=$root/build/lef/batik.lef; [ -s "$LEF" ] || LEF=$root/lib/batik.lef
wip=(); gds=(); sch=(); pids=()
for c in "$@"; do
    if [ -f "$root/cells/$c.spice" ]; then
        g=$root/build/cells/$c/batik__$c.gds
        [ -s "$g" ] || { echo "VIEWS FAIL no $g (run make first)"; exit 1; }
        grep -q "^MACRO batik__$c *$" "$LEF" || { echo "VIEWS FAIL $c not in $LEF"; exit 1; }
        gds+=("$g"); sch+=("$root/cells/$c.spice")
    elif [ -f "$root/cells/wip/$c.spice" ]; then
        d=$out/cells/$c
        if [ ! -s "$d/batik__$c.mag" ] || [ "$root/cells/wip/$c.spice" -nt "$d/batik__$c.mag" ]; then
            echo "[views] building wip cell $c"
            "$root/bin/batik" build "$root/cells/wip/$c.spice" -o "$d" >"$out/build_$c.log" 2>&1 &
            pids+=($!)
        fi
        wip+=("$c"); gds+=("$d/batik__$c.gds"); sch+=("$root/cells/wip/$c.spice")
    else
        echo "VIEWS FAIL no schematic of $c in cells/ or cells/wip/"; exit 1
    fi
done
for p in "${pids[@]}"; do wait $p || { echo "VIEWS FAIL a wip cell build failed (see $out/build_*.log)"; exit 1; }; done
for c in "${wip[@]}"; do [ -s "$out/cells/$c/batik__$c.gds" ] || { echo "VIEWS FAIL no GDS of $c (see $out/build_$c.log)"; exit 1; }; done
lefs=$LEF; libs=$LIBTT
fresh=1   # views.env newer than every wip schematic and cell build: keep it
[ -s "$out/views.env" ] && [ "$out/views.env" -nt "$0" ] || fresh=0
for c in "${wip[@]}"; do [ "$out/cells/$c/batik__$c.mag" -nt "$out/views.env" ] && fresh=0; done
[ $fresh = 1 ] && grep -q "BENCH_CELLS=\"$*\"" "$out/views.env" && grep -q "BENCH_WIP=\"${wip[*]}\"" "$out/views.env" && { echo "VIEWS ok ${#gds[@]} cells (kept)"; exit 0; }
if [ ${#wip[@]} -gt 0 ]; then
    mkdir -p "$out/lef"
    mags=""; for c in "${wip[@]}"; do mags+=" $out/cells/$c/batik__$c.mag"; done
    (cd "$out/lef" && BATIK_CELLS="$mags" BATIK_OUT="$out/lef" magic -dnull -noconsole -rcfile "$RC" \
        "$root/batik/lef.tcl" </dev/null >"$out/lef/lef.log" 2>&1)
    [ -s "$out/lef/batik.lef" ] || { echo "VIEWS FAIL LEF of ${wip[*]} (see $out/lef/lef.log)"; exit 1; }
    # the merged LEF repeats the header (SITE ...): keep only the MACROs for ADDITIONAL_LEFS
    # a second file named batik.lef would clash with the library "batik" in OpenROAD
    cp "$out/lef/batik.lef" "$out/lef/batik_wip.lef"
    lefs="$lefs $out/lef/batik_wip.lef"
    tclsh "$here/stub_lib.tcl" "$LIBTT" "$root/cells/hd_neighbours.tsv" "$out/lef/batik.lef" "$out/lib_stub.lib" "${wip[@]}" \
        || { echo "VIEWS FAIL stand-in Liberty"; exit 1; }
    libs="$libs $out/lib_stub.lib"
fi
{ echo "BENCH_LEF=\"$lefs\""; echo "BENCH_LIB=\"$libs\""; echo "BENCH_GDS=\"${gds[*]}\""; echo "BENCH_SCH=\"${sch[*]}\""; echo "BENCH_CELLS=\"$*\""; echo "BENCH_WIP=\"${wip[*]}\""; } >"$out/views.env"
echo "VIEWS ok ${#gds[@]} cells, wip: ${wip[*]:-none}"
