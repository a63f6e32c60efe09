#!/bin/bash
# tests/test_char.sh -- Liberty from batik's own ngspice runs (issue 5).
#  (a) OpenSTA reads both CI-corner Liberty files without error or warning
#  (b) re-check: per cell one arc re-simulated between table indices agrees
#      with the table's bilinear interpolation within spec tol resim (both corners,
#      one ngspice session)
#  (c) a copy with delays halved is caught by (b)
# The Liberty is regenerated (char/char.tcl + char/liberty.tcl) when missing
# or older than a netlist. NETLIST_DIR selects the netlists (default build/netlists).
cd "$(dirname "$0")/.." || exit 2
ROOT=$PWD
LIBDIR=build/lib
CORNERS=$(tclsh spec/get.tcl ci_corners)
T=build/tests/char; rm -rf $T; mkdir -p $T
NL=${NETLIST_DIR:-build/netlists}

stale=0
for c in $CORNERS; do
    f=$LIBDIR/batik__$c.lib
    if [ ! -f $f ] || [ -n "$(find $NL -name '*.spice' -newer $f | head -1)" ] || [ -n "$(find char/char.tcl char/cells.tcl char/common.tcl char/models.tcl char/liberty.tcl -newer $f | head -1)" ]; then stale=1; fi
done
if [ $stale = 1 ]; then
    echo "# regenerating Liberty"
    tclsh char/char.tcl -n ${CHAR_N:-7} || echo "FAIL char: char.tcl exited $?"
    tclsh char/liberty.tcl 2>$T/liberty.err || echo "FAIL char: liberty.tcl exited $?"
fi

# (0) the cell list is cells/*.spice, not the netlist directory's listing:
# planted, a netlist directory that also holds a netlist of no library cell
# (as a reused build/netlists does after a cell left cells/)
want=$(ls cells/*.spice | xargs -n1 basename | sed 's/\.spice$//' | sort | xargs)
mkdir -p $T/stale_nl; ln -sf $ROOT/cells/*.spice $ROOT/tests/cases/char/stale_1.spice $T/stale_nl/
got=$(NETLIST_DIR=$ROOT/$T/stale_nl tclsh char/char.tcl -list 1 | xargs -n1 | sort | xargs)
if [ "$got" = "$want" ]; then echo "ok char_cells_from_cells_dir: stale netlist ignored ($(echo $got | wc -w) cells)"
else echo "FAIL char_cells_from_cells_dir: got '$got', want '$want'"; fi

# (a) OpenSTA
for c in $CORNERS; do
    f=$ROOT/$LIBDIR/batik__$c.lib
    echo "read_liberty $f" > $T/sta_$c.tcl
    echo 'puts "STA_READ_DONE"' >> $T/sta_$c.tcl
    sta -no_init -exit $T/sta_$c.tcl > $T/sta_$c.log 2>&1
    rc=$?
    if [ $rc -eq 0 ] && grep -q STA_READ_DONE $T/sta_$c.log && ! grep -qiE 'warning|error' $T/sta_$c.log; then
        echo "ok sta_read $c: $(grep -c 'cell (' $f) cells"
    else
        echo "FAIL sta_read $c: rc $rc: $(grep -iE 'warning|error' $T/sta_$c.log | head -3)"
    fi
done

# (a2) OpenSTA times a netlist with one instance of every cell (tt)
tclsh char/sta_netlist.tcl > $T/top.v
ncell=$(grep -c '^  batik__' $T/top.v)
cat > $T/sta_top.tcl <<EOS
read_liberty $ROOT/$LIBDIR/batik__tt_025C_1v80.lib
read_verilog $ROOT/$T/top.v
link_design top
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -unconstrained -group_path_count 1000 -format end
EOS
sta -no_init -exit $T/sta_top.tcl > $T/sta_top.log 2>&1
timed=$(grep -E '\((output)\)' $T/sta_top.log | awk '$4+0 > 0' | wc -l)
if ! grep -qiE 'warning|error' $T/sta_top.log && [ "$timed" -eq "$ncell" ]; then
    echo "ok sta_time_all_cells: $timed/$ncell cell outputs timed"
else
    echo "FAIL sta_time_all_cells: $timed/$ncell outputs timed; $(grep -iE 'warning|error' $T/sta_top.log | head -2)"
fi

# (a3) a timer sees both dynamic-mode arcs of every DML cell: OpenSTA finds
# a CLK-rise and a CLK-fall path to the output. Planted: a Liberty whose DML
# cell lacks its CLK timing group (tests/cases/char/no_clk_arc.lib).
clk_arcs() {  # LIB NAME -> "timed total": DML cells (CLK pin) with both edges timed
    local cells=$(grep -o 'cell ("batik__[a-z0-9_]*")' $1 | sed 's/.*batik__\(.*\)")/\1/')
    tclsh char/sta_netlist.tcl $cells > $T/clk_$2.v
    cat > $T/clk_$2.tcl <<EOS
read_liberty $1
read_verilog $ROOT/$T/clk_$2.v
link_design top
foreach ck [get_ports *_CLK] {
    set c [string range [get_name \$ck] 0 end-4]
    set y [get_ports -filter "direction==output" \${c}_*]
    foreach e {rise fall} { puts "CLKARC \$c \$e [llength [find_timing_paths -\${e}_from \$ck -to \$y -unconstrained]]" }
}
EOS
    sta -no_init -exit $T/clk_$2.tcl > $T/clk_$2.log 2>&1
    echo "$(awk '/^CLKARC/ {n[$2]+=($4>0)} END {for (c in n) t+=(n[c]==2); print t+0}' $T/clk_$2.log) $(grep -c '^CLKARC .* rise ' $T/clk_$2.log)"
}
ndml=$(echo 'source char/cells.tcl; set t [read_cell_table]
    puts [llength [lmap c [library_cells $t] {if {[dict get $t $c static_clk] eq "-"} continue; set c}]]' | tclsh)
for c in $CORNERS; do
    read timed total <<< "$(clk_arcs $ROOT/$LIBDIR/batik__$c.lib $c)"
    if [ "$total" -eq "$ndml" ] && [ "$timed" -eq "$total" ]; then echo "ok sta_dml_clk_arcs $c: $timed/$ndml DML cells timed from CLK rise and fall"
    else echo "FAIL sta_dml_clk_arcs $c: $timed/$total timed, $ndml DML cells; see $T/clk_$c.log"; fi
done
read timed total <<< "$(clk_arcs $ROOT/tests/cases/char/no_clk_arc.lib planted)"
if [ "$total" -gt 0 ] && [ "$timed" -eq 0 ]; then echo "ok sta_dml_clk_arcs_planted: missing CLK arc caught ($timed/$total timed)"
else echo "FAIL sta_dml_clk_arcs_planted: $timed/$total timed, want 0/>0"; fi

# (a4) make corners' verdict per corner (char/corners_all.tcl -verdict) passes
# the CI tt corner's real outputs and fails each planted fault
verdict() {  # NAME LIB LAST_RUN -> verdict line of a corner directory built from them
    local d=$T/verdict_$1 c=tt_025C_1v80
    mkdir -p $d/char_$c; echo 0 > $d/$c.done
    cp $2 $d/batik__$c.lib; cp $3 $d/char_$c/last_run.txt
    tclsh char/corners_all.tcl -verdict $d $c
}
v=$(verdict real $ROOT/$LIBDIR/batik__tt_025C_1v80.lib build/char/last_run.txt)
case "$v" in pass*) echo "ok corners_verdict_real: $v";; *) echo "FAIL corners_verdict_real: $v";; esac
v=$(verdict truncated tests/cases/char/truncated.lib build/char/last_run.txt)
case "$v" in FAIL*) echo "ok corners_verdict_planted_truncated_lib: $v";; *) echo "FAIL corners_verdict_planted_truncated_lib: not caught: $v";; esac
v=$(verdict failed $LIBDIR/batik__tt_025C_1v80.lib tests/cases/char/last_run_failed.txt)
case "$v" in FAIL*) echo "ok corners_verdict_planted_failed_meas: $v";; *) echo "FAIL corners_verdict_planted_failed_meas: not caught: $v";; esac

# (b) re-check of the generated Liberty
args=""; for c in $CORNERS; do args="$args $c=$ROOT/$LIBDIR/batik__$c.lib"; done
tclsh char/recheck.tcl $args > $T/recheck.log 2>&1
cat $T/recheck.log | grep -E '^(ok|FAIL) '
n=$(grep -c '^ok recheck' $T/recheck.log)
[ "$n" -gt 0 ] || echo "FAIL recheck: nothing re-checked"

# (c) planted fault: delays halved must be caught for every re-checked arc
args=""; for c in $CORNERS; do
    tclsh char/halve.tcl $LIBDIR/batik__$c.lib $T/halved_$c.lib
    args="$args $c=$ROOT/$T/halved_$c.lib"
done
tclsh char/recheck.tcl $args > $T/recheck_halved.log 2>&1
caught=$(grep -c '^FAIL recheck' $T/recheck_halved.log)
passed=$(grep -c '^ok recheck' $T/recheck_halved.log)
if [ "$passed" -eq 0 ] && [ "$caught" -gt 0 ]; then
    echo "ok halved_delays_caught: $caught/$((caught+passed)) arcs fail the re-check"
else
    echo "FAIL halved_delays_caught: $passed arcs still pass with halved delays"
fi
