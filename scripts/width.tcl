# scripts/width.tcl -- reports/width.tsv to stdout: where every cell's width
# comes from, so that each site lost to hd has a named cause.
#
#   tclsh scripts/width.tcl [BUILD_CELLS_DIR]      (default build/cells)
#
# Read from each cell's NAME.route.txt, written by batik/build.tcl:
#   columns, contacted / uncontacted / break / width-step pitches: the column
#       boundaries of the winning order and the pitch that binds each;
#   order_sites  the width those pitches imply (no pad chain, no spread);
#   pads_add     what the pad chain added (placement at spread 0, extra 0);
#   route_add    what routing added (the first attempt that routed: spread
#                um on every gate gap, extra whole sites);
#   sites        the final width (also the LEF's);
#   hd_sites     the hd neighbour's (kit LEF; a sum for "a+b+c"), and cause:
#                the stage that made the cell wider than hd, or "-".
# A last row "total" sums the 21 cells.  A cell without a route.txt, or one
# whose route.txt lacks the width lines, is an error (exit 1): a width
# nobody measured is not reported.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT batik template.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $ROOT build cells]}]

source [file join $ROOT scripts hd_sites.tcl]
set HD [hd_sites]
set nb [dict create]
set fh [open [file join $ROOT cells hd_neighbours.tsv]]
foreach line [lrange [split [string trim [read $fh]] \n] 1 end] {
    set f [split $line \t]
    dict set nb [lindex $f 0] [lindex $f 1]
}
close $fh

set cols {cell columns contacted uncontacted breaks steps order_sites pads_add route_add spread extra sites met1_nets hd_sites cause}
puts [join $cols \t]
set tot [dict create sites 0 hd_sites 0 order_sites 0]
set rc 0
foreach f [lsort [glob -nocomplain -directory [file join $ROOT cells] *.spice]] {
    set c [file rootname [file tail $f]]
    set rt [file join $dir $c batik__$c.route.txt]
    if {![file exists $rt]} { puts stderr "width.tcl: $c: no $rt (build the cell first)"; set rc 1; continue }
    set h [open $rt]; set txt [read $h]; close $h
    if {![regexp -line {^width order (\d+) place (\d+) final (\d+) spread (\S+) extra (\d+)$} $txt -> wo wp wf sp ex]
        || ![regexp -line {^pitches columns (\d+) contacted (\d+) uncontacted (\d+) breaks (\d+) steps (\d+)$} $txt -> nc cc uc bc sc]
        || ![regexp -line {^met1 (\S+)$} $txt -> m1]} {
        puts stderr "width.tcl: $c: $rt has no width/pitches/met1 lines"; set rc 1; continue
    }
    set hd 0
    foreach n [split [dict get $nb $c] +] { incr hd [dict get $HD sky130_fd_sc_hd__$n] }
    set cause -
    if {$wf > $hd} {
        set why {}
        if {$wo > $hd} { lappend why "order ([expr {$wo - $hd}])" }
        if {$wp > $wo} { lappend why "pads ([expr {$wp - $wo}])" }
        if {$wf > $wp} { lappend why "routing ([expr {$wf - $wp}])" }
        set cause [join $why ", "]
    }
    puts [join [list $c $nc $cc $uc $bc $sc $wo [expr {$wp - $wo}] [expr {$wf - $wp}] $sp $ex $wf $m1 $hd $cause] \t]
    dict incr tot sites $wf; dict incr tot hd_sites $hd; dict incr tot order_sites $wo
}
puts [join [list total - - - - - [dict get $tot order_sites] - - - - [dict get $tot sites] - [dict get $tot hd_sites] -] \t]
exit $rc
