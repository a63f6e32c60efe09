# bench/order_bench.tcl -- ordering time per cell (make bench).
# For each cells/*.spice and the 16- and 24-device cases in tests/cases/order/:
# devices, columns, breaks, exact flag and the time of batik::order::order
# (mean of a few runs) in the default mode; cells above the template limit
# are also timed with the exact search forced (-exact 1).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
foreach s {template spice graph order} { source [file join $ROOT batik $s.tcl] }

proc bench {file} {
    set nl [batik::spice::read $file]
    set nd [llength [dict get $nl devices]]
    set runs [expr {$nd > 16 ? 1 : 5}]
    # the fallback message goes to stderr once per run; keep the table clean
    set us [lindex [time {set o [batik::order::order $nl]} $runs] 0]
    set forced -
    if {![dict get $o exact]} {
        set fus [lindex [time {set f [batik::order::order $nl -exact 1]} 1] 0]
        set forced [format "%.3f s (breaks %d)" [expr {$fus / 1e6}] [dict get $f breaks]]
    }
    puts [format "%-32s %4d %4d %6d %5d %10.3f  %s" [dict get $nl cell] $nd \
              [llength [dict get $o columns]] [dict get $o breaks] [dict get $o exact] \
              [expr {$us / 1e6}] $forced]
}

puts [format "%-32s %4s %4s %6s %5s %10s  %s" cell dev cols breaks exact "time(s)" "forced exact"]
foreach f [lsort [glob -nocomplain [file join $ROOT cells *.spice] [file join $ROOT cells wip *.spice]]] { bench $f }
foreach c {case16_dml_xor2_a_footed_buf case24_xor3_static} {
    bench [file join $ROOT tests cases order $c.spice]
}
