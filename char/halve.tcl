#!/usr/bin/env tclsh
# char/halve.tcl IN OUT -- planted fault for the re-check: a copy of a
# Liberty file with every cell_rise/cell_fall value halved.
lassign $argv in out
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set o {}; set inside 0
foreach l $lines {
    if {[regexp {^\s*cell_(rise|fall)\s*\(} $l]} { set inside 1 }
    if {$inside && [regexp {^\s*(values\(|")} $l]} {
        set l [regsub -all {[-+]?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?} $l {[format %.7f [expr {0.5*&}]]}]
        set l [subst -novariables -nobackslashes $l]
    }
    if {$inside && [regexp {^\s*\}\s*$} $l]} { set inside 0 }
    lappend o $l
}
set fh [open $out w]; puts -nonewline $fh [join $o \n]; close $fh
