# bench/order_bench.tcl -- ordering time per cell (make bench).
#
#   tclsh bench/order_bench.tcl ?OUT?      (default reports/order_bench.txt)
#
# For each cells/*.spice and the 16- and 24-device cases in tests/cases/order/:
# devices, columns, breaks, exact flag and the time of batik::order::order
# (mean of a few runs) in the default mode; cells above the template limit
# are also timed with the exact search forced (-exact 1). Writes OUT (and
# prints it) with the target line
#   target: the 16-device case (NAME) exact in under 2 s: T s (exact E), met|not met
# which scripts/unmet.tcl reads: a target not met is a row of reports/unmet.tsv.
# A time is a figure, reported here; no test passes or fails on it.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
foreach s {template spice graph order} { source [file join $ROOT batik $s.tcl] }
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $ROOT reports order_bench.txt]}]
# the target (issue 16: the old test_order gate order_16_under_2s, now a figure)
set TARGET_CASE case16_dml_xor2_a_footed_buf
source [file join $ROOT spec batik.tcl]
set TARGET_S [spec bench order_16_s]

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
    set ::time([dict get $nl cell]) [list [expr {$us / 1e6}] [dict get $o exact]]
    return [format "%-32s %4d %4d %6d %5d %10.3f  %s" [dict get $nl cell] $nd \
              [llength [dict get $o columns]] [dict get $o breaks] [dict get $o exact] \
              [expr {$us / 1e6}] $forced]
}

if {[catch {exec git -C $ROOT describe --always --dirty} commit]} { set commit unknown }
set cpu unknown
catch {
    set fh [open /proc/cpuinfo]
    regexp -line {^model name\s*:\s*(.*)$} [read $fh] -> cpu
    close $fh
}
set fh [open /proc/loadavg]; set load [lindex [read $fh] 0]; close $fh
set t "# order_bench.txt -- written by bench/order_bench.tcl ([clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1], commit $commit)\n"
append t "# batik::order::order per cell (cells/*.spice) and the 16-/24-device cases of tests/cases/order/: mean of 5 runs (1 above 16 devices), one tclsh\n"
append t "# machine: [exec nproc] cores, $cpu, shared: load $load (1-min load average at the start)\n"
append t [format "%-32s %4s %4s %6s %5s %10s  %s\n" cell dev cols breaks exact "time(s)" "forced exact"]
foreach f [lsort [glob -nocomplain [file join $ROOT cells *.spice] [file join $ROOT cells wip *.spice]]] {
    append t [bench $f] \n
}
foreach c {case16_dml_xor2_a_footed_buf case24_xor3_static} {
    append t [bench [file join $ROOT tests cases order $c.spice]] \n
}
lassign $time($TARGET_CASE) s exact
append t [format "target: the 16-device case (%s) exact in under %g s: %.3f s (exact %d), %s\n" \
    $TARGET_CASE $TARGET_S $s $exact [expr {$exact && $s < $TARGET_S ? "met" : "not met"}]]
file mkdir [file dirname $out]
set fh [open $out.new w]; puts -nonewline $fh $t; close $fh
file rename -force $out.new $out
puts -nonewline $t
