# scripts/unmet.tcl -- the figures batik promises and does not yet meet, as
# one list: reports/unmet.tsv (make report; printed by tests/run at the end
# of every run, checked against the build by tests/test_unmet.sh).
#
#   tclsh scripts/unmet.tcl [CELLS.tsv]      (default reports/cells.tsv) > unmet.tsv
#
# The promise (README, "worth choosing over hd"): each cell no wider, no
# slower and no hungrier than its nearest sky130_fd_sc_hd cell. Read from
# the columns of scripts/report.tcl's table: width in sites against the hd
# neighbour's (the sum for a neighbour "a+b+c"); delay and energy at the hd
# neighbour's table point against the hd cell's own, for a single-cell
# neighbour only (for "a+b+c" the table holds the last cell's figures, no
# measure of the combination). Columns: figure, target, measured, issue
# (the open issue that is to meet it).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set f [expr {[llength $argv] ? [lindex $argv 0] : [file join $ROOT reports cells.tsv]}]
set fh [open $f]; set rows [split [string trim [read $fh]] \n]; close $fh
set cols [split [lindex $rows 0] \t]

# the issue that takes each cell's density and speed
proc issue_of {cell} {
    if {[string match dml* $cell]} { return 21 }
    if {$cell in {xor3_1 xnor3_1 xor4_1 eq2_1}} { return 22 }
    return 17
}

puts [join {figure target measured issue} \t]
foreach line [lrange $rows 1 end] {
    set r {}
    foreach k $cols v [split $line \t] { dict set r $k $v }
    set c [dict get $r cell]
    # library cells only (cells/wip/ rows have no views)
    if {![file exists [file join $ROOT cells $c.spice]]} continue
    set hd [dict get $r hd_cell]
    set is [issue_of $c]
    if {[string is integer -strict [dict get $r sites]] && [dict get $r sites] > [dict get $r hd_sites]} {
        puts [join [list "$c width (sites)" "<= [dict get $r hd_sites] (hd $hd)" [dict get $r sites] $is] \t]
    }
    if {[string first + $hd] >= 0} continue
    set pt "tt, slew [dict get $r slew_ns] ns, load [format %.2f [expr {[dict get $r load_pf]*1000}]] fF"
    foreach {fig col hcol unit} {delay delay_ps hd_delay_ps ps energy energy_fj hd_energy_fj fJ} {
        set m [dict get $r $col]; set h [dict get $r $hcol]
        if {![string is double -strict $m] || ![string is double -strict $h]} continue
        if {$m > $h} { puts [join [list "$c $fig ($unit, $pt)" "<= $h (hd $hd)" $m $is] \t] }
    }
}
