# bench/keep.tcl -- PRE_FLOORPLAN_TCL of bench/config.mk: flow/keep.tcl (every
# instance dont_touch, power pins connected), then every signal net dont_touch
# too, so that repair_design / repair_timing add no buffer: the routed
# circuit is exactly the netlist bench/gen.tcl wrote.
source [file join [file dirname [file normalize [info script]]] .. flow keep.tcl]
set nn 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    $net setDoNotTouch 1
    incr nn
}
puts "BENCH keep: $nn signal nets dont_touch"
