# flow/keep.tcl -- PRE_FLOORPLAN_TCL hook: every instance of the structural
# netlist is dont_touch (the mark is stored in the odb and holds for all later
# steps), except tie cells, which repair_tie_fanout must be free to copy, and
# flip-flops, whose CLK pins CTS must reconnect to the clock tree.
# dont_touch instances refuse later connections, and pdn.tcl's global_connect
# would leave their power pins unconnected in the odb (and so in the powered
# netlist). Connect them first, with the platform's own rules.
set fh [open $::env(PDN_TCL)]
foreach line [split [read $fh] \n] {
    if {[regexp {^\s*add_global_connection\s} $line]} { eval $line }
}
close $fh
global_connect
set n 0; set nb 0
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {[string match sky130_fd_sc_hd__conb_* $m] || [string match sky130_fd_sc_hd__df* $m]} continue
    $inst setDoNotTouch 1
    incr n
    if {[string match batik__* $m]} { incr nb }
}
puts "BATIK keep: $n instances dont_touch, $nb of them batik cells"
