# scripts/report.tcl -- writes reports/cells.tsv to stdout: one row per cell
# in cells/, every figure measured now (ordering, brute-force oracle, kit LEF,
# and the check results left in build/ by the build and test stages).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
foreach f {template spice graph order brute} { source [file join $ROOT batik $f.tcl] }

# hd cell widths in sites, read from the kit's LEF SIZE lines.
proc hd_sites {} {
    set fh [open [batik::pdkfile hd_lef]]; set sites {}
    set cell ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^MACRO\s+(\S+)} $line -> cell]} continue
        if {$cell ne "" && [regexp {^\s+SIZE\s+([\d.]+)\s+BY} $line -> w]} {
            dict set sites $cell [expr {round($w / [batik::t site])}]
            set cell ""
        }
    }
    close $fh; return $sites
}
set HD [hd_sites]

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

# A result file left by a check, or "-" when that check has not run.
proc result {cell what} {
    set f [file join $::ROOT build results $cell.$what]
    if {![file exists $f]} { return - }
    set fh [open $f]; set v [string trim [read $fh]]; close $fh; return $v
}

puts [join {cell devices breaks min_breaks exact hd_cell hd_sites sites drc_magic drc_klayout lvs} \t]
foreach f [lsort [glob -directory [file join $ROOT cells] *.spice]] {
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
        [dict get $o exact] $hd $hs [result $cell sites] [result $cell drc_magic] \
        [result $cell drc_klayout] [result $cell lvs]] \t]
}
