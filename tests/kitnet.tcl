# tests/kitnet.tcl -- one sky130_fd_sc_hd cell's transistor netlist, as the
# kit ships it ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice), written as
# a batik input: the .subckt renamed batik__kit_CELL (the layout batik draws
# is its own; only the schematic comes from the kit), W and L from the kit's
# scaled form (w=420000u, read with its scale 1e-6) to plain microns.
#
#   tclsh tests/kitnet.tcl CELL OUT.spice
#
# Nothing is committed from the kit: the test that uses it writes OUT under
# build/. A cell the kit file lacks, or a W/L it cannot read, is exit 1.
source [file join [file dirname [file normalize [info script]]] .. batik template.tcl]
lassign $argv cell out
set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set f [file join $root [batik::t pdk tech] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {[catch {open $f} fh]} { puts stderr "kitnet: $f: cannot read"; exit 1 }
set text [read $fh]; close $fh
set body {}; set on 0; set n 0
foreach line [split $text \n] {
    incr n
    if {!$on && [regexp "^\\.subckt sky130_fd_sc_hd__$cell\\s" $line]} { set on 1 }
    if {!$on} continue
    if {[regexp {^\.subckt \S+(.*)$} $line -> ports]} {
        lappend body ".subckt batik__kit_$cell$ports"; continue
    }
    if {[regexp -nocase {^\.ends} $line]} { lappend body .ends; break }
    set conv ""
    foreach tok [split $line " "] {
        if {[regexp -nocase {^([wl])=([0-9.eE+-]+)u$} $tok -> k v]} {
            if {![string is double -strict $v]} { puts stderr "$f:$n: $tok: not a number"; exit 1 }
            set tok "[string toupper $k]=[format %g [expr {$v * 1e-6}]]"
        } elseif {[regexp -nocase {^[wl]=} $tok]} {
            puts stderr "$f:$n: $tok: not the kit's scaled form"; exit 1
        }
        lappend conv $tok
    }
    lappend body [join $conv " "]
}
if {!$on} { puts stderr "kitnet: $f has no sky130_fd_sc_hd__$cell"; exit 1 }
set fh [open $out w]
puts $fh "* batik__kit_$cell -- the transistor netlist of sky130_fd_sc_hd__$cell as the kit ships it"
puts $fh "* ($f), W/L in microns: an input batik has never been tuned on"
puts $fh [join $body \n]
close $fh
