# tests/unmetcmp.tcl LISTED MEASURED ?TOL? -- the committed unmet list
# (reports/unmet.tsv) against one regenerated from the build: every figure
# unmet now must be listed (with the same target, its measured value within
# TOL, default spec/batik.tcl's tol regeneration, as test_lib.sh allows
# regenerated figures; widths in
# sites exactly), and every
# listed figure must still be unmet (else the row is stale). Prints one
# line per fault and exits 1 on any; "SAME N rows" otherwise.
source [file join [file dirname [file normalize [info script]]] .. spec batik.tcl]
lassign $argv a b tol
if {$tol eq ""} { set tol [spec tol regeneration] }
proc rows {f} {
    set fh [open $f]; set t [split [string trim [read $fh]] \n]; close $fh
    set r {}
    foreach line [lrange $t 1 end] { lassign [split $line \t] fig target m is; dict set r $fig [list $target $m $is] }
    return $r
}
set L [rows $a]; set M [rows $b]
set bad 0
dict for {fig v} $M {
    if {![dict exists $L $fig]} { puts "NOT LISTED: $fig ([lindex $v 1], target [lindex $v 0])"; incr bad; continue }
    lassign [dict get $L $fig] lt lm
    lassign $v mt mm
    if {$lt ne $mt} { puts "TARGET: $fig listed '$lt', now '$mt'"; incr bad }
    set t [expr {[string match "*(sites)*" $fig] ? 0 : $tol}]
    if {abs($lm - $mm) > $t * max(abs($lm), abs($mm))} { puts "MEASURED: $fig listed $lm, now $mm"; incr bad }
}
dict for {fig v} $L {
    if {![dict exists $M $fig]} { puts "STALE: $fig is met now (listed [lindex $v 1], target [lindex $v 0])"; incr bad }
}
if {$bad} { exit 1 }
puts "SAME [dict size $M] rows"
