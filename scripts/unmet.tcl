# scripts/unmet.tcl -- the figures batik promises and does not yet meet, as
# one list: reports/unmet.tsv (make report; printed by tests/run at the end
# of every run, checked against the build by tests/test_unmet.sh).
#
#   tclsh scripts/unmet.tcl [CELLS.tsv] [-order FILE] [-char FILE] > unmet.tsv
#       CELLS.tsv  default reports/cells.tsv
#       -order     default reports/order_bench.txt (bench/order_bench.tcl)
#       -char      default reports/char_bench.txt (char/bench.sh)
#
# The promise (README, "worth choosing over hd"): each cell no wider, no
# slower and no hungrier than its nearest sky130_fd_sc_hd cell. Read from
# the columns of scripts/report.tcl's table: width in sites against the hd
# neighbour's (the sum for a neighbour "a+b+c"); delay and energy at the hd
# neighbour's table point against the hd cell's own, for a single-cell
# neighbour only (for "a+b+c" the table holds the last cell's figures, no
# measure of the combination). Columns: figure, target, measured, issue
# (the open issue that is to meet it).
#
# Then the targets of make bench, read from the committed bench reports'
# "target:" lines: the ordering time (the 16-device case exact in under 2 s)
# and the characterisation wall time (two CI corners, whole set, under
# 600 s on 2 cores). A target is unmet when the measured value misses the
# limit stated in the line, or when the line itself says "not met" (e.g. the
# run failed); each unmet one is a row, issue 16. A report without its
# target line is an error: a figure nobody measured is not met either.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set f [file join $ROOT reports cells.tsv]
set bench [dict create -order [file join $ROOT reports order_bench.txt] -char [file join $ROOT reports char_bench.txt]]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $bench $a]} {
        dict set bench $a [lindex $argv [incr i]]
    } elseif {[string match -* $a]} {
        puts stderr "unmet.tcl: unknown option $a"; exit 2
    } else { set f $a }
}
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

# ---- the targets of make bench
# target_line FILE PATTERN -> the regexp submatches of FILE's "target:" line
proc target_line {file re} {
    if {![file exists $file]} {
        puts stderr "unmet.tcl: no $file (make bench writes it)"; exit 1
    }
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp -line $re $t -> {*}[set vs {a b c d e}]]} {
        puts stderr "unmet.tcl: $file has no target line matching '$re'"; exit 1
    }
    return [lmap v $vs {set $v}]
}
# ordering: "target: the 16-device case (NAME) exact in under 2 s: T s (exact E), met|not met"
lassign [target_line [dict get $bench -order] \
    {^target: the 16-device case \((\S+)\) exact in under ([0-9.]+) s: ([0-9.]+) s \(exact ([01])\), (met|not met)$}] \
    c lim s ex said
if {!$ex || $s >= $lim || $said ne "met"} {
    puts [join [list "ordering time of $c (s, exact search; reports/order_bench.txt)[expr {$ex ? {} : { exact 0}}]" \
        "< $lim, exact" $s 16] \t]
}
# characterisation: "target: two CI corners, whole set, under 600 s on 2 cores: T s, met|not met"
lassign [target_line [dict get $bench -char] \
    {^target: two CI corners, whole set, under ([0-9.]+) s on 2 cores: ([0-9.]+) s, (met|not met)$}] \
    lim s said
if {$s >= $lim || $said ne "met"} {
    puts [join [list "char wall time, two CI corners, whole set (s, 2 cores; reports/char_bench.txt)" "< $lim" $s 16] \t]
}
