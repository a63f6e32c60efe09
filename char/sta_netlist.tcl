#!/usr/bin/env tclsh
# char/sta_netlist.tcl -- Verilog netlist "top" with one instance of every
# library cell (or of the cells named as arguments), each pin on its own
# port (for OpenSTA).
source [file join [file dirname [info script]] cells.tcl]
set t [read_cell_table]
set ports {}; set body ""
set i 0
foreach c [expr {[llength $argv] ? $argv : [library_cells $t]}] {
    set conns {}
    foreach p [dict get $t $c inputs] { lappend ports "input ${c}_$p"; lappend conns ".$p\(${c}_$p\)" }
    set o [dict get $t $c output]
    lappend ports "output ${c}_$o"; lappend conns ".$o\(${c}_$o\)"
    append body "  batik__$c u$i ([join $conns {, }]);\n"
    incr i
}
set names [lmap p $ports {lindex $p 1}]
puts "module top ([join $names {, }]);"
foreach p $ports { puts "  $p;" }
puts -nonewline $body
puts "endmodule"
