#!/usr/bin/env tclsh
# bench/vs_hd.tcl -- each batik static cell beside its hd neighbour, both
# measured the same way (issue 17; part of make bench):
#
#   tclsh bench/vs_hd.tcl [-out reports/vs_hd.tsv] [-run build/vs_hd]
#                         [-cells "inv_1 ..."] [-table bench/vs_hd.tsv] [-jobs 3]
#                         [-left batik|hd]
#
# Cells, hd neighbour and pin map: bench/vs_hd.tsv (the hd neighbour must be
# the one of cells/hd_neighbours.tsv, which also gives the function, the
# output and the inputs). For every cell, each of the two sides (batik:
# build/cells/C/batik__C.gds; hd: sky130_fd_sc_hd__H of the kit's
# sky130_fd_sc_hd.gds) is
#  1. extracted from its GDS by the same Magic script, bench/vs_hd_ext.tcl
#     (capacitance only: extract all, ext2spice cthresh 0 rthresh 0);
#  2. wrapped into a subckt of the batik pin order (hd pins through the pin
#     map) and given the characterisation's models (char/models.tcl, the
#     first of spec ci_corners, per-geometry cards of the corner-suffixed
#     kit library, as char/char.tcl uses them);
#  3. simulated by the same ngspice deck template: the truth table (one DC
#     operating point per input state) against the function, which must
#     match on both sides, else the run stops (a wrong pin map or a wrong
#     cell); then one circuit per sensitising state of each input
#     (char/cells.tcl cell_arcs: every state of the side inputs under which
#     the input switches the output), the input rising then falling on a
#     linear ramp (spec vs_hd input_slew, 20-80 % as char/ defines a slew)
#     into a capacitor (spec vs_hd load). Measured per input edge: the delay
#     50 % in -> 50 % out, and the energy drawn from the supply (VPWR and
#     VPB share one source) over a fixed window from the start of the input
#     ramp to the start of the next edge (ramp + char/common.tcl's settle
#     time at that load), nothing subtracted: an output rise includes the
#     C_load VDD^2 that charges the load. The output must be back within 1 %
#     VDD of its rail at the window's end, else the run stops.
# Writes -out: one row per arc and input edge, then a row "worst" per cell
# (delay: the worst arc of each side and their ratio; energy: the sum over
# the arcs of each side and their ratio); ratios are batik / hd.
# scripts/unmet.tcl reads the "worst" rows against spec vs_hd's limits.
#
# Run folders: RUN/CELL.SIDE/ (one per worker: its .ext, netlists, decks,
# logs, .spiceinit with one thread); at most -jobs processes at once.
# Time step: max 1 ps (env VSHD_TMAX, ns; 0.2 ps moved no delay by more
# than 0.1 ps and no energy by more than 0.02 fJ: the table prints 0.1 ps
# and 0.1 fJ). The deck's options are char/char.tcl's (chgtol, trtol, gmin).
# Test options (tests/test_vs_hd.sh): -left hd puts the hd cell on the left
# (batik) side as well, extracted and simulated separately; -table a bench
# table of one's own (a planted pin map). A fault the test plants in the
# bench itself is a patch applied to a copy (tests/cases/vs_hd/*.patch).
source [file join [file dirname [file normalize [info script]]] .. char cells.tcl]

set HD_GDS [file join $::PDK_ROOT sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set MAGICRC [file join $::PDK_ROOT sky130A libs.tech magic sky130A.magicrc]
set EXT_TCL [file join $::ROOT bench vs_hd_ext.tcl]

proc die {msg} { puts stderr "vs_hd: $msg"; exit 1 }

# bench/vs_hd.tsv -> list of {cell hd map}; map = dict batikpin -> hdpin
proc read_bench_table {file} {
    set r {}
    set cols {}
    foreach line [split [slurp $file] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set f [split $line \t]
        if {[lindex $f 0] eq "cell"} { set cols $f; continue }
        set row {}
        foreach c $cols v $f { dict set row $c $v }
        lappend r [list [dict get $row cell] [dict get $row hd_cell] [parse_map [dict get $row pin_map]]]
    }
    return $r
}
proc parse_map {s} {
    set m {}
    foreach pr [split $s ,] {
        if {![regexp {^\s*(\w+):(\w+)\s*$} $pr -> a b]} { die "bad pin map entry '$pr' in '$s'" }
        dict set m $a $b
    }
    return $m
}

# The extracted flat netlist FILE as ".subckt NAME PINS ... .ends": PINS in
# the order given, each of which must be a node of the netlist. Magic's
# "**FLOATING" remarks are dropped (ngspice has no mid-line '*' comment).
# Every X line must be a device char/models.tcl provides (the narrow
# fingers' special_ names included) whose geometry a bin of the models in
# MDIR covers at corner P (the ones it is simulated with); else the run
# stops naming the file's line.
proc wrap_netlist {file name pins mdir p} {
    set body {}
    set nodes {}
    set devs {}
    foreach {no line} [::charmodels::logical_lines [slurp $file]] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp -nocase {^\s*\.(subckt|ends|end)\M} $line]} { die "$file: unexpected '$line' (flat netlist expected)" }
        regsub {\s+\*\*FLOATING\s*$} $line {} line
        set tok [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $tok 0] 0] {
            {[Xx]} { foreach n [lrange $tok 1 4] { dict set nodes $n 1 } }
            {[CcRr]} { foreach n [lrange $tok 1 2] { dict set nodes $n 1 } }
            default { die "$file: unexpected element '$line'" }
        }
        if {[regexp -nocase {^\s*x} $line]} {
            set f [::charmodels::device_fields $line]
            if {![llength $f]} { die "$file:$no: a device the characterisation models do not cover: $line" }
            if {[catch {::charmodels::device_geom $f $file:$no} err]} { die $err }
            # one line per device, numbered as in FILE, for the width check
            append devs [string repeat \n [expr {$no - [regexp -all \n $devs] - 1}]] $line
        }
        lappend body $line
    }
    set bad [::charmodels::check_widths $devs $p $mdir $file]
    if {[llength $bad]} { die "widths the simulated models do not cover:\n  [join $bad "\n  "]" }
    foreach q $pins { if {![dict exists $nodes $q]} { die "$file: pin $q is no node of the extracted netlist" } }
    return ".subckt $name [join $pins]\n[join $body \n]\n.ends $name\n"
}

proc fmt {x} { return [format %.6g $x] }

# ---- the deck template (the same for both sides) ---------------------------
# unit: dict with cell info side dir netlist(file) map(batik->this side's pins)
# Writes DIR/vs.sp (driver) and its circuits; returns the list of benches
# {k arc y0}.
proc write_unit_deck {u cond} {
    set dir [dict get $u dir]; set cell [dict get $u cell]; set info [dict get $u info]
    set map [dict get $u map]; set side [dict get $u side]
    lassign [dict get $::CORNERS [dict get $cond corner]] p temp vdd
    set ins [dict get $info inputs]; set out [dict get $info output]
    set pins [concat [lmap q $ins {dict get $map $q}] [list [dict get $map $out]] {VGND VNB VPB VPWR}]
    set sub vshd_${side}_$cell
    set mdir [ensure_models [list $p]]
    set net [wrap_netlist [dict get $u netlist] $sub $pins $mdir $p]
    set geoms {}
    set net [::charmodels::netlist_for_corner $net $p geoms "[dict get $u netlist] (wrapped)"]
    spit [file join $dir models.spice] [::charmodels::geom_models $mdir $p $geoms]
    set head "* bench/vs_hd.tcl: $side $cell ([dict get $u gdscell])\n.include $mdir/common.spice\n.include models.spice\n.option chgtol=1e-17 trtol=1\n$net"
    set ctl "set noaskquit\n"
    # 1. truth table: one DUT per input state, inputs tied to the rails
    set c "$head\nVdd vdd 0 $vdd\n"
    set i 0
    foreach st [assignments $ins] {
        set conn [lmap {q v} $st {expr {$v ? "vdd" : "0"}}]
        append c "Xt$i [join $conn] o$i 0 0 vdd vdd ${sub}_$p\n"
        incr i
    }
    spit [file join $dir truth.cir] "$c.end\n"
    append ctl "source truth.cir\noption temp=$temp\nop\n"
    for {set j 0} {$j < $i} {incr j} { append ctl "echo TT $j \$&v(o$j)\n" }
    append ctl "destroy all\n"
    # 2. one circuit per sensitising state: the input rises at T1, falls at T2
    set lo [dict get $cond lo]; set hi [dict get $cond hi]
    set ramp [expr {[dict get $cond slew] / (($hi - $lo) / 100.0)}]
    set W [expr {$ramp + [dict get $cond settle]}]
    set T1 0.1; set T2 [expr {$T1 + $W}]; set T3 [expr {$T2 + $W}]
    set h [expr {$vdd / 2.0}]
    set benches {}
    set k 0
    foreach arc [cell_arcs $cell $info] {
        set pin [dict get $arc pin]
        set y0 [eval_cell [cell_expr $info] [concat [dict get $arc side] [list $pin 0]]]
        set c "$head\nVdd vdd 0 $vdd\nCL out 0 [fmt [dict get $cond load]]p\n"
        set conn {}
        foreach q $ins {
            if {$q eq $pin} {
                append c "Vin in 0 pwl(0 0 [fmt ${T1}e-9] 0 [fmt [expr {($T1+$ramp)*1e-9}]] $vdd [fmt ${T2}e-9] $vdd [fmt [expr {($T2+$ramp)*1e-9}]] 0)\n"
                lappend conn in
            } else { lappend conn [expr {[dict get $arc side $q] ? "vdd" : "0"}] }
        }
        append c "X1 [join $conn] out 0 0 vdd vdd ${sub}_$p\n"
        spit [file join $dir b$k.cir] "$c.end\n"
        set o1 [expr {$y0 ? "fall" : "rise"}]; set o2 [expr {$y0 ? "rise" : "fall"}]
        set r1 [expr {$y0 ? 0 : $vdd}]; set r2 [expr {$y0 ? $vdd : 0}]
        append ctl "source b$k.cir\noption temp=$temp\noption gmin=$::TRAN_GMIN\necho BENCH $k\n"
        append ctl "tran 1p [fmt [expr {$T3 + 0.1}]]n 0 [fmt [dict get $cond tmax]]n\n"
        foreach {tag din dout t0 t1 rail} [list r rise $o1 $T1 $T2 $r1 f fall $o2 $T2 $T3 $r2] {
            append ctl "meas tran d$tag trig v(in) val=[fmt $h] $din=1 td=[fmt $t0]n targ v(out) val=[fmt $h] $dout=1 td=[fmt $t0]n\n"
            append ctl "meas tran q$tag integ i(Vdd) from=[fmt $t0]n to=[fmt $t1]n\n"
            append ctl "meas tran v$tag find v(out) at=[fmt $t1]n\n"
        }
        append ctl "destroy all\n"
        lappend benches [list $k $arc $y0]
        incr k
    }
    spit [file join $dir vs.sp] "* bench/vs_hd.tcl driver: $side $cell\n.control\n$ctl.endc\n.end\n"
    return $benches
}

# Parse one unit's ngspice log: dict truth {i v} and bench k -> {dr df qr qf vr vf}
proc parse_log {log} {
    set r [dict create truth {} bench {}]
    set k ""
    foreach line [split $log \n] {
        if {[regexp {^TT (\d+) ([-+0-9.eE]+)} $line -> i v]} { dict set r truth $i $v; continue }
        if {[regexp {^BENCH (\d+)} $line -> k]} continue
        if {$k ne "" && [regexp {^([dqv][rf])\s+=\s+([-+0-9.eE]+)} $line -> key v]} { dict set r bench $k $key $v }
    }
    return $r
}

# energy ratio, "-" where either side is below ERATIO_MIN fJ in magnitude:
# an output fall draws next to nothing from the supply, of either sign
# (charge the input couples into the cell flows back), and a ratio of two
# such numbers says nothing
set ERATIO_MIN 1.0
proc eratio {a b} {
    if {abs($a) < $::ERATIO_MIN || abs($b) < $::ERATIO_MIN} { return - }
    return [format %.3f [expr {$a/$b}]]
}

proc arc_label {arc out y0 edge} {
    set pin [dict get $arc pin]
    set oe [expr {($edge eq "rise") == !$y0 ? "rise" : "fall"}]
    set s "${pin}_$edge->${out}_$oe"
    set side [lmap {q v} [dict get $arc side] {string cat $q = $v}]
    if {[llength $side]} { append s " [join $side]" }
    return $s
}

proc main {argv} {
    set opts [dict create -out [file join $::ROOT reports vs_hd.tsv] -run [file join $::ROOT build vs_hd] \
        -cells "" -table [file join $::ROOT bench vs_hd.tsv] -jobs 3 -left batik]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { die "unknown option $k" }
        dict set opts $k $v
    }
    set jobs [dict get $opts -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { die "-jobs must be a count >= 1" }
    set left [dict get $opts -left]
    if {$left ni {batik hd}} { die "-left must be batik or hd" }
    # the conditions: spec vs_hd, first CI corner, char/'s slew thresholds and settle time
    set corner [lindex [spec ci_corners] 0]
    lassign [dict get $::CORNERS $corner] p temp vdd
    set thr [hd_thresholds $corner]
    set load [spec vs_hd load]
    lassign [dict get $::SETTLE [settle_ref $p]] S0 K
    set cond [dict create corner $corner slew [spec vs_hd input_slew] load $load \
        lo [dict get $thr slew_lower_threshold_pct_rise] hi [dict get $thr slew_upper_threshold_pct_rise] \
        settle [expr {$S0 + $K*$load}] tmax [env_or VSHD_TMAX 0.001]]
    set ctab [read_cell_table]
    set rows [read_bench_table [dict get $opts -table]]
    set want [dict get $opts -cells]
    if {$want ne ""} {
        set rows [lmap r $rows {expr {[lindex $r 0] in $want ? $r : [continue]}}]
        foreach c $want { if {$c ni [lmap r $rows {lindex $r 0}]} { die "cell $c is not in [dict get $opts -table]" } }
    }
    if {![llength $rows]} { die "no cells" }
    # the units: every cell's two sides, L (the batik columns) and R (hd)
    set run [file normalize [dict get $opts -run]]
    file mkdir $run
    set units {}
    foreach r $rows {
        lassign $r cell hd map
        if {![dict exists $ctab $cell]} { die "$cell is not in cells/hd_neighbours.tsv" }
        set info [dict get $ctab $cell]
        if {[dict get $info hd] ne $hd} { die "$cell: bench/vs_hd.tsv says hd $hd, cells/hd_neighbours.tsv [dict get $info hd]" }
        if {[dict get $info static_clk] ne "-"} { die "$cell is not a static cell" }
        set sig [concat [dict get $info inputs] [list [dict get $info output]]]
        if {[lsort [dict keys $map]] ne [lsort $sig]} { die "$cell: pin map [dict keys $map] does not cover the pins $sig" }
        if {[llength [lsort -unique [dict values $map]]] != [llength $sig]} { die "$cell: pin map [dict values $map] names an hd pin twice" }
        foreach side {L R} {
            if {$side eq "L" && $left eq "batik"} {
                set gds [file join $::ROOT build cells $cell batik__$cell.gds]; set gc batik__$cell
                set m [dict create]; foreach q $sig { dict set m $q $q }
            } else {
                set gds $::HD_GDS; set gc sky130_fd_sc_hd__$hd; set m $map
            }
            if {![file exists $gds]} { die "no $gds (bin/batik build cells/$cell.spice -o build/cells/$cell)" }
            lappend units [dict create cell $cell hd $hd info $info side $side gds $gds gdscell $gc map $m \
                name $cell.$side dir [worker_dir $run $cell.$side]]
        }
    }
    # 1. extraction, one Magic process per unit, -jobs at once
    set names {}
    foreach u $units {
        jobs_wait $run $names [expr {$jobs-1}]
        set n [dict get $u name]/ext
        job_start $run $n "VSHD_GDS='[dict get $u gds]' VSHD_CELL='[dict get $u gdscell]' VSHD_OUT=. magic -dnull -noconsole -rcfile '$::MAGICRC' '$::EXT_TCL' </dev/null"
        lappend names $n
    }
    jobs_wait $run $names
    set us {}
    foreach u $units {
        set log [slurp [file join $run [dict get $u name] ext.log]]
        if {![regexp -line {^VSHDEXT ok} $log]} {
            die "extraction of [dict get $u gdscell] failed: [string trim [lindex [regexp -inline -line {^VSHDEXT.*$} $log] 0]] (see [dict get $u dir]/ext.log)"
        }
        dict set u netlist [file join [dict get $u dir] [dict get $u gdscell].ext.spice]
        lappend us $u
    }
    set units $us
    # 2. decks and ngspice, one process per unit, -jobs at once
    set names {}
    set us {}
    foreach u $units {
        dict set u benches [write_unit_deck $u $cond]
        lappend us $u
        jobs_wait $run $names [expr {$jobs-1}]
        set n [dict get $u name]/sim
        job_start $run $n "ngspice -b vs.sp"
        lappend names $n
    }
    set units $us
    jobs_wait $run $names
    # 3. results: the truth tables first (both sides must compute the function)
    set res {}
    foreach u $units {
        set name [dict get $u name]
        set log [slurp [file join $run $name sim.log]]
        set r [parse_log $log]
        set info [dict get $u info]
        set i 0
        set bad {}
        foreach st [assignments [dict get $info inputs]] {
            set want [eval_cell [cell_expr $info] $st]
            if {![dict exists $r truth $i]} { die "$name: no operating point for state $i (see [dict get $u dir]/sim.log)" }
            set v [dict get $r truth $i]
            set got [expr {$v > $::SWING*$vdd ? 1 : ($v < (1-$::SWING)*$vdd ? 0 : "X")}]
            if {$got ne $want} {
                lappend bad "[join [lmap {q b} $st {string cat [dict get $u map $q] = $b}]]: [dict get $u map [dict get $info output]] = [format %.3f $v] V, want $want"
            }
            incr i
        }
        if {[llength $bad]} {
            set pm [join [lmap {a b} [dict get $u map] {string cat $a : $b}] ,]
            die "TRUTH TABLE MISMATCH: [dict get $u gdscell] (pin map $pm) does not compute [dict get $info output] = [dict get $info function]: [join $bad {; }]"
        }
        dict set res $name $r
    }
    # the edges, as rows
    # digits: with a max step of 0.2 ps instead of 1 ps (VSHD_TMAX) every
    # delay moved by <= 0.1 ps and every energy by <= 0.02 fJ
    set fmtrow {%s	%s	%s	%.1f	%.1f	%.3f	%.1f	%.1f	%s}
    set lines {}
    foreach r $rows {
        lassign $r cell hd
        set uL ""; foreach u $units { if {[dict get $u name] eq "$cell.L"} { set uL $u } }
        set out [dict get $uL info output]
        set dmax {L 0 R 0}; set esum {L 0 R 0}
        foreach b [dict get $uL benches] {
            lassign $b k arc y0
            foreach edge {rise fall} tag {r f} rail [list [expr {!$y0}] $y0] {
                set v {}
                foreach side {L R} {
                    set m [dict get $res $cell.$side bench]
                    foreach key [list d$tag q$tag v$tag] {
                        if {![dict exists $m $k $key]} { die "$cell.$side: bench $k has no $key (see [file join $run $cell.$side sim.log])" }
                    }
                    set d [expr {[dict get $m $k d$tag]*1e12}]
                    set e [expr {-[dict get $m $k q$tag]*$vdd*1e15}]
                    set ve [dict get $m $k v$tag]
                    if {abs($ve - $rail*$vdd) > 0.01*$vdd} { die "$cell.$side: bench $k, input $edge: output at [format %.3f $ve] V at the window's end, not settled" }
                    if {$d <= 0} { die "$cell.$side: bench $k, input $edge: delay $d ps" }
                    dict set v $side [list $d $e]
                    dict set dmax $side [expr {max([dict get $dmax $side], $d)}]
                    dict set esum $side [expr {[dict get $esum $side] + $e}]
                }
                lassign [dict get $v L] dl el; lassign [dict get $v R] dr er
                lappend lines [format $fmtrow $cell $hd [arc_label $arc $out $y0 $edge] $dl $dr [expr {$dl/$dr}] $el $er [eratio $el $er]]
            }
        }
        set dl [dict get $dmax L]; set dr [dict get $dmax R]; set el [dict get $esum L]; set er [dict get $esum R]
        lappend lines [format $fmtrow $cell $hd worst $dl $dr [expr {$dl/$dr}] $el $er [eratio $el $er]]
    }
    if {[catch {exec git -C $::ROOT describe --always --dirty} commit]} { set commit unknown }
    set rampfull [expr {[dict get $cond slew] / (([dict get $cond hi] - [dict get $cond lo]) / 100.0)}]
    set W [expr {$rampfull + [dict get $cond settle]}]
    set lname [expr {$left eq "batik" ? "batik: build/cells/C/batik__C.gds" : "LEFT SIDE IS hd TOO (test run): sky130_fd_sc_hd__H"}]
    set hdr "# vs_hd.tsv -- written by bench/vs_hd.tcl (make bench), [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1], commit $commit\n"
    append hdr "# each batik static cell beside its hd neighbour (bench/vs_hd.tsv: pin map, truth tables of both simulated and equal to the function)\n"
    append hdr "# both sides extracted by bench/vs_hd_ext.tcl (Magic: extract all, ext2spice cthresh 0 rthresh 0: C only) from GDS ($lname; hd: sky130_fd_sc_hd__H of the kit's sky130_fd_sc_hd.gds) and simulated by one deck template\n"
    append hdr "# conditions: corner $corner ($p, $temp C, $vdd V, char/models.tcl cards), input slew [dict get $cond slew] ns ([format %g [dict get $cond lo]]-[format %g [dict get $cond hi]] %, linear ramp [format %.4f $rampfull] ns full swing), load $load pF\n"
    append hdr "# delay: 50 % in -> 50 % out, ps. energy: charge from the supply (VPWR and VPB on one source) x VDD over a fixed [format %.3f $W] ns window from the start of the input ramp, fJ; nothing subtracted (an output rise includes C_load VDD^2 = [format %.2f [expr {$load*$vdd*$vdd*1e3}]] fJ)\n"
    append hdr "# energy_ratio '-': either side below $::ERATIO_MIN fJ in magnitude (an output fall draws next to nothing from the supply, of either sign)\n"
    append hdr "# rows: one per sensitising state and input edge (arc in batik pin names: input_edge->output_edge side-inputs); per cell a row 'worst': delay = the worst arc of each side, energy = the sum over the arcs of each side; ratios batik / hd\n"
    set tab "${hdr}[join {cell hd_cell arc batik_delay_ps hd_delay_ps delay_ratio batik_energy_fJ hd_energy_fJ energy_ratio} \t]\n[join $lines \n]\n"
    set of [file normalize [dict get $opts -out]]
    spit $of.new $tab
    file rename -force $of.new $of
    foreach l $lines { if {[lindex [split $l \t] 2] eq "worst"} { puts "vs_hd: $l" } }
    puts "vs_hd: wrote $of ([llength $lines] rows, [llength $units] extractions and ngspice runs, $jobs at once)"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "vs_hd.tcl"} { exit [main $argv] }
