# batik/attempt.tcl -- one layout attempt in a tclsh child of build.tcl:
#
#   tclsh batik/attempt.tcl IN INDEX OUT
#
# IN holds [list NL FC ATTEMPTS]; runs batik::attempt on ATTEMPTS(INDEX) and
# writes its result dict to OUT (renamed into place when whole, so the
# parent never reads half a file).  Placement and routing are pure Tcl.
set ::batik_dir [file dirname [file normalize [info script]]]
set ::env(BATIK_NORUN) 1
source [file join $::batik_dir build.tcl]
lassign $argv in i out
set fh [open $in]; lassign [read $fh] nl fc atts; close $fh
set r [batik::attempt $nl $fc [lindex $atts $i]]
set fh [open $out.tmp w]; puts -nonewline $fh $r; close $fh
file rename -force $out.tmp $out
exit 0
