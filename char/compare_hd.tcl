#!/usr/bin/env tclsh
# char/compare_hd.tcl [CORNER] -- batik Liberty beside the hd neighbour's at
# one table point (index 3,3 of 7: slew and load from the hd index): first
# static arc's cell_rise/cell_fall, input capacitance of its pin, and
# leakage. For a neighbour "a+b+c" only the last (output-stage) cell is shown.
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] libparse.tcl]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt_025C_1v80"}]
set table [read_cell_table]
set mine [lib_arcs [file join $::ROOT build lib batik__$corner.lib]]
set hd [lib_arcs [hd_lib_file $corner]]
puts [format "%-14s %-8s %-10s %8s %8s %8s %8s %8s %8s" cell arc hd slew_ns load_pf rise_ps hd_rise fall_ps hd_fall]
foreach cell [dict keys $table] {
    set h [lindex [split [dict get $table $cell hd] +] end]
    if {![dict exists $mine batik__$cell]} continue
    set a ""
    foreach x [dict get $mine batik__$cell] { if {[dict get $x related_pin] ne "CLK" && [dict exists $x tables cell_rise]} { set a $x; break } }
    set b ""
    foreach x [dict get $hd sky130_fd_sc_hd__$h] { if {[dict exists $x tables cell_rise] && [dict exists $x tables cell_fall]} { set b $x; break } }
    if {$a eq "" || $b eq ""} continue
    set tb [dict get $b tables cell_rise]
    set s [lindex [dict get $tb index_1] 3]; set l [lindex [dict get $tb index_2] 3]
    set r1 [lib_interp [dict get $a tables cell_rise] $s $l]; set f1 [lib_interp [dict get $a tables cell_fall] $s $l]
    set r2 [lib_interp [dict get $b tables cell_rise] $s $l]; set f2 [lib_interp [dict get $b tables cell_fall] $s $l]
    puts [format "%-14s %-8s %-10s %8.4f %8.5f %8.1f %8.1f %8.1f %8.1f" $cell [dict get $a related_pin]->[dict get $a pin] $h $s $l [expr {$r1*1e3}] [expr {$r2*1e3}] [expr {$f1*1e3}] [expr {$f2*1e3}]]
}
