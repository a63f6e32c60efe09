#!/usr/bin/env tclsh
# char/char.tcl -- NLDM characterisation of batik cells with ngspice.
#
#   tclsh char/char.tcl [-cells "a b"] [-corners "tt_025C_1v80 ss_100C_1v60"]
#                       [-n 7|5] [-jobs N] [-out build/char] [-pin CPUS] [-list 1]
#                       [-group cell|all] [-points K]
#
# Env: NETLIST_DIR (NAME.spice with .subckt batik__NAME; default build/netlists),
#      MODELS (combined|binned), CHAR_N, JOBS.
#
# Cells are split over JOBS ngspice processes (default nproc). Each process
# gets ONE deck that holds every bench of its cells for EVERY corner: the
# corner-suffixed models (char/models.tcl) are parsed once, and the control
# block runs one transient per corner ("option temp" switches temperature;
# process and voltage are in the instances and sources of that corner).
# Benches (per cell, corner, arc, input slew, output load): one DUT instance
# with its own supply source and input source, the switching input toggles
# v0 -> !v0 -> v0, side inputs held at sensitising levels. Plus one DC bench
# per input state for leakage.
# Results: OUT/results/<corner>/<cell>.dict (read by char/liberty.tcl).
# Every ngspice process runs with one thread, in its own run folder
# OUT/decks/wJ/ (decks, .spiceinit, log).
# -points K (char/bench.sh): each corner runs only its first K table points
# (slew-major order) and no leakage state: a sample of the table work of a
# known size, with results for those points only (the others are not
# counted as failed measurements).
source [file join [file dirname [info script]] cells.tcl]

# Stimulus timing (ns) for one table point at CORNER (TABLE: the cell table):
# first input edge at T1, second at T2, end T3, max step. The settle time
# after each ramp: ::SETTLE (common.tcl).
proc stim_times {table corner ramp load} {
    set p [lindex [dict get $::CORNERS $corner] 0]
    set ref [settle_ref $p]
    lassign [dict get $::SETTLE $ref] S0 K
    set S0 [env_or CHAR_SETTLE0 $S0]
    set settle [expr {($S0 + $K*$load) * [hd_slowdown $table $corner $ref]}]
    set T1 0.1
    set T2 [expr {$T1 + $ramp + $settle}]
    set T3 [expr {$T2 + $ramp + $settle}]
    # max step T3/300; the edges themselves are resolved by the truncation-
    # error control (trtol=1, chgtol=1e-17 in write_deck). Measured against
    # a T3/3000 run (4 cells, 2 corners, 7x7): delays within 2.5 %,
    # transitions within 2.6 % (values above 20 ps).
    set tmax [expr {max(0.001, $T3/[env_or CHAR_TMAX_DIV 300])}]
    if {[env_or CHAR_EDGE_DIV ""] ne ""} {
        set Kt [expr {$p in {tt ff} ? 6.0 : 12.0}]
        set tmax [expr {min($tmax, ($Kt*$load + 0.015)/$::env(CHAR_EDGE_DIV))}]
    }
    return [list $T1 $T2 $T3 $tmax]
}

proc fmt {x} { return [format %.6g $x] }

# alter of source SRC: level A, ramp to B at T1 (ns), back to A at T2
proc pulse_alter {src a b T1 T2 ramp} {
    return "alter @$src\[pwl\]=\[ 0 $a [fmt ${T1}e-9] $a [fmt [expr {($T1+$ramp)*1e-9}]] $b [fmt [expr {$T2*1e-9}]] $b [fmt [expr {($T2+$ramp)*1e-9}]] $a \]\n"
}

# A unit of work is a cell ("xor4_1", every arc in one circuit) or one arc
# of it ("xor4_1#5", the 6th of cell_arcs). make's runs give every arc its
# own circuit: ngspice steps one transient for all the benches in it, so
# each bench's edges shrink the steps of all the others and the cost grows
# faster than the bench count (xor4_1, 4 table points at tt: 32 benches in
# one circuit 38 s, one bench 0.5 s); and an arc's results then do not
# depend on which other benches share its circuit. The leakage states go
# with the cell or its first arc.
proc unit_cell {u} { return [lindex [split $u #] 0] }
proc unit_arc {u} { return [lindex [split $u #] 1] }
proc unit_leak {u table} { return [expr {[unit_arc $u] eq "" || [unit_arc $u] == 0}] }
proc cell_units {cell table} {
    set n [llength [cell_arcs $cell [dict get $table $cell]]]
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r $cell#$i }
    return $r
}

# Benches of one cell at one corner: one DUT per arc, every input driven by
# its own PWL source, own supply source and load capacitor. The table points
# are visited by 'alter' of the load and of the input waveform between
# transient runs (so each run simulates only one point per arc, with few
# time points). Returns {netlist benches}; benches = list of
# {k arcindex arc y0}.
proc cell_benches {cell info corner kvar {only ""}} {
    upvar $kvar k
    lassign [dict get $::CORNERS $corner] p temp vdd
    set pins [subckt_pins $cell]
    set outp [dict get $info output]
    set e [cell_expr $info]
    set net ""
    set benches {}
    set ai -1
    foreach arc [cell_arcs $cell $info] {
        incr ai
        if {$only ne "" && $ai != $only} continue
        incr k
        set pin [dict get $arc pin]; set v0 [dict get $arc v0]
        set side [dict get $arc side]
        set y0 [eval_cell $e [concat $side [list $pin $v0]]]
        set conn {}
        foreach q $pins {
            if {$q eq $outp} { lappend conn o$k
            } elseif {$q in {VGND VNB}} { lappend conn 0
            } elseif {$q in {VPB VPWR}} { lappend conn v$k
            } elseif {$q in [dict get $info inputs]} {
                lappend conn ${q}_$k
                set lv [expr {$q eq $pin ? ($v0 ? $vdd : 0) : ([dict get $side $q] ? $vdd : 0)}]
                append net "VI${k}_$q ${q}_$k 0 pwl(0 $lv 1 $lv)\n"
            } else { error "$cell: pin $q not connected" }
        }
        append net "X$k $conn batik__${cell}_$p\nV$k v$k 0 $vdd\nCL$k o$k 0 1f\n"
        lappend benches [list $k $ai $arc $y0]
    }
    return [list $net $benches]
}

# Control text of one corner: for every (slew, load) point alter the loads
# and input waveforms of all benches, run one transient, measure; then the
# leakage states by 'op'.
proc corner_control {corner cells table n benchesvar {points 0}} {
    upvar $benchesvar B
    lassign [dict get $::CORNERS $corner] p temp vdd
    set thr [hd_thresholds $corner]
    set lo [expr {$vdd*[dict get $thr slew_lower_threshold_pct_rise]/100.0}]
    set hi [expr {$vdd*[dict get $thr slew_upper_threshold_pct_rise]/100.0}]
    set h [expr {$vdd*[dict get $thr input_threshold_pct_rise]/100.0}]
    set ho [expr {$vdd*[dict get $thr output_threshold_pct_rise]/100.0}]
    set span [expr {([dict get $thr slew_upper_threshold_pct_rise]-[dict get $thr slew_lower_threshold_pct_rise])/100.0}]
    # gmin at ngspice's default for the transients (the leakage states
    # below lower it; set at every corner, whatever the last one left)
    set ctl "option temp=$temp\noption gmin=$::TRAN_GMIN\n"
    # all cells of this worker share the index tables of their own hd
    # neighbour; points are visited by position (si, li)
    set nsl 0; set nld 0
    foreach cell $cells {
        lassign [cell_indices [dict get $table [unit_cell $cell]] $corner $n] i1 i2
        set idx($cell) [list $i1 $i2]
        set nsl [expr {max($nsl,[llength $i1])}]; set nld [expr {max($nld,[llength $i2])}]
    }
    set sv {}
    foreach cell $cells { foreach b $B($corner,$cell) { set k [lindex $b 0]; lappend sv v([dict get [lindex $b 2] pin]_$k) v(o$k) i(V$k) i(VI${k}_[dict get [lindex $b 2] pin]) } }
    for {set i 0} {$i < [llength $sv]} {incr i 40} { append ctl "save [join [lrange $sv $i [expr {$i+39}]]]\n" }
    set npt 0
    for {set si 0} {$si < $nsl} {incr si} {
        for {set li 0} {$li < $nld} {incr li} {
            if {$points > 0 && [incr npt] > $points} break
            # the window must suit the slowest point of any cell here
            set T3max 0
            foreach cell $cells {
                lassign $idx($cell) i1 i2
                set ramp [expr {[lindex $i1 $si]/$span}]
                set tt [stim_times $table $corner $ramp [lindex $i2 $li]]
                if {[lindex $tt 2] > $T3max} { set T3max [lindex $tt 2]; set tmx [lindex $tt 3] }
            }
            set m ""
            foreach cell $cells {
                lassign $idx($cell) i1 i2
                set slew [lindex $i1 $si]; set load [lindex $i2 $li]
                set ramp [expr {$slew/$span}]
                lassign [stim_times $table $corner $ramp $load] T1 T2 T3
                foreach b $B($corner,$cell) {
                    lassign $b k ai arc y0
                    set pin [dict get $arc pin]; set v0 [dict get $arc v0]
                    set a [expr {$v0 ? $vdd : 0}]; set bb [expr {$v0 ? 0 : $vdd}]
                    append ctl "alter CL$k=[fmt $load]p\n"
                    append ctl [pulse_alter VI${k}_$pin $a $bb $T1 $T2 $ramp]
                    # DML CLK arc: the data inputs follow CLK to their precharge state and back
                    if {[dict exists $arc pre]} {
                        foreach {q qp} [dict get $arc pre] {
                            set qs [dict get $arc side $q]
                            if {$qp != $qs} { append ctl [pulse_alter VI${k}_$q [expr {$qs*$vdd}] [expr {$qp*$vdd}] $T1 $T2 $ramp] }
                        }
                    }
                    set d1 [expr {$v0 ? "fall" : "rise"}]; set d2 [expr {$v0 ? "rise" : "fall"}]
                    set o1 [expr {$y0 ? "fall" : "rise"}]; set o2 [expr {$y0 ? "rise" : "fall"}]
                    foreach {tag din dout t0 t1} [list a $d1 $o1 $T1 $T2 b $d2 $o2 $T2 $T3] {
                        append m "meas tran d${tag}$k trig v(${pin}_$k) val=[fmt $h] $din=1 targ v(o$k) val=[fmt $ho] $dout=1 td=[fmt $t0]n\n"
                        if {$dout eq "rise"} {
                            append m "meas tran t${tag}$k trig v(o$k) val=[fmt $lo] rise=1 td=[fmt $t0]n targ v(o$k) val=[fmt $hi] rise=1 td=[fmt $t0]n\n"
                        } else {
                            append m "meas tran t${tag}$k trig v(o$k) val=[fmt $hi] fall=1 td=[fmt $t0]n targ v(o$k) val=[fmt $lo] fall=1 td=[fmt $t0]n\n"
                        }
                        append m "meas tran e${tag}$k integ i(V$k) from=[fmt $t0]n to=[fmt $t1]n\n"
                        append m "meas tran q${tag}$k integ i(VI${k}_$pin) from=[fmt $t0]n to=[fmt $t1]n\n"
                    }
                }
            }
            append ctl "echo POINT $si $li\ntran 2p [fmt $T3max]n 0 [fmt $tmx]n\n$m"
            append ctl "destroy all\n"
        }
    }
    # leakage: first bench of each cell, every input state, DC, with gmin
    # far below the devices' own leakage (common.tcl LEAK_GMIN)
    set cells [lmap u $cells {expr {[unit_leak $u $table] ? $u : [continue]}}]
    if {[env_or CHAR_NOLEAK 0] || $points > 0} { set cells {} }
    if {[llength $cells]} { append ctl "option gmin=$::LEAK_GMIN\n" }
    foreach cell $cells {
        set b [lindex $B($corner,$cell) 0]
        set k [lindex $b 0]
        set st_i 0
        foreach st [assignments [dict get $table [unit_cell $cell] inputs]] {
            foreach {q v} $st {
                set lv [expr {$v ? $vdd : 0}]
                append ctl "alter @VI${k}_$q\[pwl\]=\[ 0 $lv 1 $lv \]\n"
            }
            append ctl "op\necho LEAK [unit_cell $cell] $st_i \$&i(V$k)\ndestroy all\n"
            incr st_i
        }
    }
    return $ctl
}

# Write the decks of one worker for CELLS x CORNERS; returns the path of the
# file to run (ngspice -b): ONE ngspice session per worker in which each
# corner's models are parsed once. One circuit file per corner (including
# only that corner's models: per-geometry cards of the corner-suffixed set,
# char/models.tcl), sourced one after the other by a driver deck.
# CHAR_ONEDECK=1 instead puts all corners into a single circuit (one model
# parse for all corners; each run then also simulates the other corners'
# idle benches).
proc write_deck {dir name cells corners n table {points 0}} {
    set mdir [ensure_models [lsort -unique [lmap c $corners {lindex [dict get $::CORNERS $c] 0}]]]
    set onedeck [env_or CHAR_ONEDECK 0]
    # chgtol: the default 1e-14 C exempts fF nodes from the truncation-error
    # step control; 1e-17 restores it. trtol=1 (default 7) puts enough
    # points on fast output edges for the 20-80 % measurement.
    set opts ".option chgtol=1e-17 trtol=[env_or CHAR_TRTOL 1]\n"
    set k 0
    set ctl ""
    set one "* batik characterisation deck $name (char/char.tcl)\n.include $mdir/common.spice\n$opts"
    foreach c $corners {
        lassign [dict get $::CORNERS $c] p temp vdd
        set body ""
        set geoms {}
        set have {}
        foreach u $cells {
            set cell [unit_cell $u]
            set info [dict get $table $cell]
            if {![dict exists $have $cell]} {
                append body [::charmodels::netlist_for_corner [slurp [file join $::NETLIST_DIR $cell.spice]] $p geoms [file join $::NETLIST_DIR $cell.spice]] \n
                dict set have $cell 1
            }
            lassign [cell_benches $cell $info $c k [unit_arc $u]] net benches
            append body $net
            set ::B($c,$u) $benches
        }
        set mf [file join $dir ${name}_$p.models]
        spit $mf [::charmodels::geom_models $mdir $p $geoms]
        set cir "* batik characterisation $name $c (char/char.tcl)\n.include $mdir/common.spice\n.include $mf\n$opts"
        append one ".include $mf\n$body"
        set src ""
        if {!$onedeck} {
            spit [file join $dir ${name}_$c.cir] "$cir$body.end\n"
            set src "source [file join $dir ${name}_$c.cir]\n"
        }
        append ctl "echo CORNER $c\n$src[corner_control $c $cells $table $n ::B $points]"
    }
    set f [file join $dir $name.sp]
    if {$onedeck} {
        spit $f "$one.control\nset noaskquit\n$ctl.endc\n.end\n"
    } else {
        spit $f "* driver $name: one session, one circuit per corner\n.control\nset noaskquit\n$ctl.endc\n.end\n"
    }
    return $f
}

# Parse one worker's output into result dicts.
proc collect {out cells corners n table resdir {points 0}} {
    set cur ""; set pt ""
    set vals {}
    foreach line [split $out \n] {
        if {[regexp {^CORNER (\S+)} $line -> cur]} continue
        if {[regexp {^POINT (\d+) (\d+)} $line -> si li]} { set pt "$si,$li"; continue }
        if {[regexp {^LEAK (\S+) (\d+) ([-+0-9.eE]+)} $line -> cl st v]} { dict set vals $cur leak,$cl,$st $v; continue }
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> key v]} { dict set vals $cur $pt,$key $v }
    }
    set missing 0
    foreach c $corners {
        lassign [dict get $::CORNERS $c] p temp V
        foreach u $cells {
            set cell [unit_cell $u]
            set info [dict get $table $cell]
            lassign [cell_indices $info $c $n] i1 i2
            set r [dict create cell $cell corner $c vdd $V temp $temp index_1 $i1 index_2 $i2 \
                function [dict get $info function] output [dict get $info output] \
                inputs [dict get $info inputs] static_clk [dict get $info static_clk] hd [dict get $info hd]]
            set arcs {}
            set caps {}
            set mid [expr {[llength $i1]/2}]
            foreach b $::B($c,$u) {
                lassign $b k ai arc y0
                set t {}
                foreach kd {cell trans energy} { foreach dir {rise fall} { dict set t ${kd}_$dir {} } }
                foreach si [lsearch -all $i1 *] {
                    foreach kd {cell trans energy} { foreach dir {rise fall} { set row($kd,$dir) {} } }
                    foreach li [lsearch -all $i2 *] {
                        set load [lindex $i2 $li]
                        foreach tag {a b} {
                            set orise [expr {($tag eq "a") ? !$y0 : $y0}]
                            set dir [expr {$orise ? "rise" : "fall"}]
                            foreach {kind pre} {d cell t trans e energy} {
                                set key "$si,$li,[string tolower $kind$tag$k]"
                                if {[dict exists $vals $c $key]} {
                                    set v [dict get $vals $c $key]
                                    switch $kind {
                                        d - t { set v [expr {$v*1e9}] }
                                        e { set v [expr {-$v*$V*1e12 - 0.5*$load*$V*$V}] }
                                    }
                                } else {
                                    set v NaN
                                    # a point -points left out is not a failure
                                    if {$points <= 0 || $si*[llength $i2] + $li < $points} { incr missing }
                                }
                                lappend row($pre,$dir) $v
                            }
                        }
                    }
                    foreach kd {cell trans energy} { foreach dir {rise fall} { dict lappend t ${kd}_$dir $row($kd,$dir) } }
                }
                lappend arcs [dict merge $arc [dict create tables $t]]
                # pin capacitance: input-source charge over each edge, smallest load, middle slew
                foreach tag {a b} {
                    set q$tag NaN
                    if {[dict exists $vals $c $mid,0,q$tag$k]} { set q$tag [expr {abs([dict get $vals $c $mid,0,q$tag$k])/$V*1e12}] }
                }
                if {[dict get $arc v0]} { lassign [list $qb $qa] qr qf } else { lassign [list $qa $qb] qr qf }
                dict lappend caps [dict get $arc pin] [list $qr $qf]
            }
            dict set r arcs $arcs
            dict set r pincap $caps
            set lk {}
            set st_i 0
            foreach st [assignments [dict get $info inputs]] {
                set v NaN
                if {[dict exists $vals $c leak,$cell,$st_i]} { set v [expr {-[dict get $vals $c leak,$cell,$st_i]*$V*1e9}] }
                lappend lk [list $st $v]
                incr st_i
            }
            dict set r leakage [expr {[unit_leak $u $table] ? $lk : {}}]
            if {[unit_arc $u] eq ""} {
                spit [file join $resdir $c $cell.dict] $r
            } else {
                spit [file join $resdir $c $cell#[unit_arc $u].part] $r
            }
        }
    }
    return $missing
}

# The parts of a cell run arc by arc (collect's NAME#K.part) into one
# NAME.dict: arcs in cell_arcs order, every bench's pin capacitances, the
# leakage states of the part that ran them.
proc merge_parts {resdir corners table cell} {
    set n [llength [cell_arcs $cell [dict get $table $cell]]]
    foreach c $corners {
        set r ""
        set arcs {}; set caps {}; set lk {}
        for {set i 0} {$i < $n} {incr i} {
            set f [file join $resdir $c $cell#$i.part]
            if {![file exists $f]} { error "char: no result part $f" }
            set x [slurp $f]
            if {$r eq ""} { set r $x }
            lappend arcs {*}[dict get $x arcs]
            dict for {p l} [dict get $x pincap] { foreach v $l { dict lappend caps $p $v } }
            if {[llength [dict get $x leakage]]} { set lk [dict get $x leakage] }
        }
        dict set r arcs $arcs
        dict set r pincap $caps
        dict set r leakage $lk
        spit [file join $resdir $c $cell.dict] $r
        for {set i 0} {$i < $n} {incr i} { file delete [file join $resdir $c $cell#$i.part] }
    }
}

# ---- main -------------------------------------------------------------------
proc main {argv} {
    set table [read_cell_table]
    set opts [dict create -cells "" -corners [dict keys $::CORNERS] -n [env_or CHAR_N 7] \
        -jobs [env_or JOBS [exec nproc]] -out [file join $::ROOT build char] -pin "" -list 0 \
        -group cell -points 0]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "unknown option $k" }
        dict set opts $k $v
    }
    set cells [dict get $opts -cells]
    if {$cells eq ""} { set cells [library_cells $table] }
    foreach c $cells {
        if {![file exists [file join $::NETLIST_DIR $c.spice]]} { error "char: no netlist $::NETLIST_DIR/$c.spice" }
    }
    # -list 1: print the cell list only (tests/test_char.sh)
    if {[dict get $opts -list]} { puts $cells; return 0 }
    set corners [dict get $opts -corners]
    set n [dict get $opts -n]
    set out [file normalize [dict get $opts -out]]
    set jobs [dict get $opts -jobs]
    set run [file join $out decks]
    file mkdir $run
    set points [dict get $opts -points]
    if {![string is integer -strict $points] || $points < 0} { error "char: -points must be a count >= 0 (0: every point)" }
    # One deck per arc (see unit_cell), at most JOBS running at once, the
    # heaviest first; -group all: every cell in one deck.
    set order {}
    set group [dict get $opts -group]
    foreach c $cells {
        if {$group eq "all"} {
            lappend order $c [expr {[device_count $c]*[llength [cell_arcs $c [dict get $table $c]]] + 1}]
        } else {
            foreach u [cell_units $c $table] { lappend order $u [expr {[device_count $c] + 1}] }
        }
    }
    set order [lsort -decreasing -integer -stride 2 -index 1 $order]
    set workers [expr {[llength $order] / 2}]
    set j 0
    foreach {c w} $order { set part($j) [list $c]; incr j }
    # -group all: every cell in ONE ngspice session (one circuit per corner
    # holding every bench), the literal single-session layout; measured by
    # char/bench.sh against the per-arc processes (reports/char_bench.txt)
    switch -- $group {
        cell {}
        all { set workers 1; set part(0) [lmap {c w} $order {set c}] }
        default { error "char: -group must be cell or all" }
    }
    set t0 [clock milliseconds]
    set pin [dict get $opts -pin]
    set names {}
    for {set j 0} {$j < $workers} {incr j} {
        jobs_wait $run $names [expr {$jobs-1}]   ;# a free slot
        # each worker in its own run folder with its own .spiceinit (one thread)
        write_deck [worker_dir $run w$j] w$j $part($j) $corners $n $table $points
        job_start $run w$j/w$j "[expr {$pin ne {} ? "taskset -c $pin " : {}}]ngspice -b w$j.sp"
        lappend names w$j/w$j
    }
    set tgen [expr {([clock milliseconds]-$t0)/1000.0}]
    jobs_wait $run $names
    set tsim [expr {([clock milliseconds]-$t0)/1000.0}]
    set miss 0
    set bad 0
    for {set j 0} {$j < $workers} {incr j} {
        set log [slurp $run/w$j/w$j.log]
        if {[job_rc $run w$j/w$j] ne "0"} { puts stderr "w$j: ngspice exit [job_rc $run w$j/w$j]"; incr bad }
        incr miss [collect $log $part($j) $corners $n $table [file join $out results] $points]
    }
    if {$group ne "all"} { foreach c $cells { merge_parts [file join $out results] $corners $table $c } }
    set ttot [expr {([clock milliseconds]-$t0)/1000.0}]
    set msg [format "char: %d cells x %d corners, %dx%d tables%s, %d ngspice processes (%d at once): last started %.1f s, wall %.1f s, total %.1f s, %d failed measurements" \
        [llength $cells] [llength $corners] $n $n [expr {$points > 0 ? ", first $points points per corner only" : ""}] \
        $workers [expr {min($jobs, $workers)}] $tgen $tsim $ttot $miss]
    puts $msg
    spit [file join $out last_run.txt] "$msg\n"
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "char.tcl" && [file tail [info script]] eq "char.tcl" && $argv0 eq [info script]} {
    exit [main $argv]
}
