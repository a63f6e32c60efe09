# scripts/report.tcl -- writes reports/cells.tsv to stdout: one row per cell
# in cells/, every figure measured now (ordering, brute-force oracle, kit LEF,
# and the check results left in build/ by the build and test stages).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
foreach f {template spice graph order brute} { source [file join $ROOT batik $f.tcl] }

source [file join $ROOT scripts hd_sites.tcl]
set HD [hd_sites]

# Delay and energy at tt from the Liberty files (build/lib, written by the
# char stage) beside the hd neighbour's: first static arc, at the hd
# neighbour's table point (3,3) of its cell_rise (slew_ns, load_pf columns);
# delay = mean of cell_rise and cell_fall, energy = mean of rise_power and
# fall_power of the same related pin (pJ in both libraries -> fJ). For a
# neighbour "a+b+c" the last (output-stage) cell is used.
source [file join $ROOT char libparse.tcl]
set MYLIB [file join $ROOT build lib batik__tt_025C_1v80.lib]
set HDLIB [batik::pdkfile hd_lib]
set LT {}; set LP {}
if {[file exists $MYLIB]} { set LT [lib_arcs $MYLIB]; set LP [lib_arcs $MYLIB internal_power] }
set HT [lib_arcs $HDLIB]; set HP [lib_arcs $HDLIB internal_power]
proc first_arc {arcs cell} {
    if {![dict exists $arcs $cell]} { return "" }
    foreach x [dict get $arcs $cell] {
        if {[dict get $x related_pin] ne "CLK" && [dict exists $x tables cell_rise] && [dict exists $x tables cell_fall]} { return $x }
    }
    return ""
}
proc energy_at {parcs cell arc s l} {
    if {![dict exists $parcs $cell]} { return - }
    foreach x [dict get $parcs $cell] {
        if {[dict get $x related_pin] eq [dict get $arc related_pin] && [dict get $x pin] eq [dict get $arc pin] \
                && [dict exists $x tables rise_power] && [dict exists $x tables fall_power]} {
            return [format %.2f [expr {500.0 * ([lib_interp [dict get $x tables rise_power] $s $l] + [lib_interp [dict get $x tables fall_power] $s $l])}]]
        }
    }
    return -
}
proc perf {cell hd} {
    global LT LP HT HP
    set h sky130_fd_sc_hd__[lindex [split $hd +] end]
    set b [first_arc $HT $h]
    if {$b eq ""} { return {- - - - - -} }
    set tb [dict get $b tables cell_rise]
    set s [lindex [dict get $tb index_1] 3]; set l [lindex [dict get $tb index_2] 3]
    set hdd [format %.1f [expr {500.0 * ([lib_interp $tb $s $l] + [lib_interp [dict get $b tables cell_fall] $s $l])}]]
    set hde [energy_at $HP $h $b $s $l]
    set a [first_arc $LT batik__$cell]
    set fs [format %.4f $s]; set fl [format %.5f $l]
    if {$a eq ""} { return [list $fs $fl - - $hdd $hde] }
    set d [format %.1f [expr {500.0 * ([lib_interp [dict get $a tables cell_rise] $s $l] + [lib_interp [dict get $a tables cell_fall] $s $l])}]]
    return [list $fs $fl $d [energy_at $LP batik__$cell $a $s $l] $hdd $hde]
}

# nearest hd cell per batik cell, from cells/hd_neighbours.tsv
set NB {}
set fh [open [file join $ROOT cells hd_neighbours.tsv]]
gets $fh header
set hcols [split $header \t]
while {[gets $fh line] >= 0} {
    if {$line eq ""} continue
    set row {}; foreach k $hcols v [split $line \t] { dict set row $k $v }
    dict set NB [dict get $row cell] $row
}
close $fh

# Figures left in build/ by the build (route.txt) and by tests/test_layout.sh
# (its DRC, KLayout and LVS logs); "-" where that step has not run.
proc slurp {f} { if {![file exists $f]} { return "" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }
set LAY [file join $ROOT build tests layout]
set DRC [slurp [file join $LAY drc.log]]
set KL  [slurp [file join $LAY klayout.log]]
set LVS [slurp [file join $LAY lvs.log]]
proc field {text re} { if {[regexp -line $re $text -> v]} { return $v }; return - }
proc result {cell what} {
    set c batik__$cell
    switch $what {
        sites { return [field [slurp [file join $::ROOT build cells $cell $c.route.txt]] {^sites (\d+)}] }
        met1  { set v [field [slurp [file join $::ROOT build cells $cell $c.route.txt]] {^met1 (\S*)}]; return [expr {$v eq "" ? "-" : $v}] }
        drc_magic {
            set a [field $::DRC "^DRC $c (\\d+)"]; set b [field $::DRC "^DRC abut_array:$c (\\d+)"]
            return [expr {$a eq "-" ? "-" : $a + $b}]
        }
        drc_klayout {
            set a [field $::KL "^KLAYOUT $c (\\d+)"]; set b [field $::KL "^KLAYOUT abut_array:$c (\\d+)"]
            if {$a eq "-"} { return - }; if {$b eq "-"} { set b 0 }; return [expr {$a + $b}]
        }
        lvs { return [field $::LVS "^LVS $c (\\S+)"] }
        sim_tt - sim_ss {
            set v [string trim [slurp [file join $::ROOT build results $cell.$what]]]
            return [expr {$v eq "" ? "-" : $v}]
        }
    }
}

puts [join {cell devices breaks min_breaks exact hd_cell hd_sites sites met1_nets drc_magic drc_klayout lvs sim_tt sim_ss slew_ns load_pf delay_ps energy_fj hd_delay_ps hd_energy_fj} \t]
# library cells first, then cells/wip/ (schematics whose layouts are not yet clean)
foreach f [concat [lsort [glob -nocomplain [file join $ROOT cells *.spice]]] [lsort [glob -nocomplain [file join $ROOT cells wip *.spice]]]] {
    set cell [file rootname [file tail $f]]
    set nl [batik::spice::read $f]
    set o [batik::order::order $nl]
    set min [batik::brute::min_breaks $nl]
    set hd [dict get $NB $cell hd_cell]
    # a neighbour may be a combination "a+b+c": its width is the sum
    set hs 0
    foreach part [split $hd +] {
        if {![dict exists $HD sky130_fd_sc_hd__$part]} { set hs -; break }
        incr hs [dict get $HD sky130_fd_sc_hd__$part]
    }
    puts [join [list $cell [llength [dict get $nl devices]] [dict get $o breaks] $min \
        [dict get $o exact] $hd $hs [result $cell sites] [result $cell met1] [result $cell drc_magic] \
        [result $cell drc_klayout] [result $cell lvs] [result $cell sim_tt] [result $cell sim_ss] {*}[perf $cell $hd]] \t]
}
