#!/usr/bin/env tclsh
# char/corners_all.tcl -- `make corners`: Liberty for every corner that
# sky130_fd_sc_hd ships a Liberty for ($PDK_ROOT/.../sky130_fd_sc_hd/lib/*.lib,
# ccsnoise excluded) -> build/corners/batik__<corner>.lib
#
#   tclsh char/corners_all.tcl ?-jobs N? ?-n 7|5? ?-corners "c1 c2"? ?-out DIR?
# NETLIST_DIR / BATIK_LEF default to build/netlists, build/lef/batik.lef when
# present (else cells/ and hd areas, as char.tcl/liberty.tcl do).
#
# Reuses char/char.tcl and char/liberty.tcl unchanged: their corner table
# ::CORNERS (common.tcl) only lists the two CI corners, so each per-corner
# child process (this script with -one CORNER) adds its corner to ::CORNERS
# (process, temperature, voltage parsed from the name, e.g. ss_n40C_1v28 ->
# ss -40 1.28) before calling char.tcl's main and liberty.tcl's write_lib.
# models.tcl generates any process of libs.tech/combined (tt ss ff sf fs);
# the parent writes build/models for all processes needed once, before the
# children start, so they never race on it. Children run in parallel, one
# ngspice process each (-jobs N children at a time, default nproc).
set here [file dirname [file normalize [info script]]]

proc corner_triple {c} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$} $c -> p neg t vi vf]} { error "corner name $c" }
    return [list $p [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}] [format %.2f $vi.$vf]]
}

if {[lindex $argv 0] eq "-one"} {
    lassign $argv - corner n out
    source [file join $here char.tcl]
    dict set ::CORNERS $corner [corner_triple $corner]
    set rc [main [list -corners $corner -n $n -jobs 1 -out [file join $out char_$corner]]]
    source [file join $here liberty.tcl]
    dict set ::CORNERS $corner [corner_triple $corner]
    puts "liberty: [write_lib $corner [file join $out char_$corner results] $out]"
    exit $rc
}

source [file join $here common.tcl]
set opts [dict create -jobs [exec nproc] -n [env_or CHAR_N 7] -corners "" -out [file join $::ROOT build corners]]
foreach {k v} $argv { dict set opts $k $v }
set corners [dict get $opts -corners]
if {$corners eq ""} {
    foreach f [lsort [glob [file join $::PDK_ROOT sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__*.lib]]] {
        if {[string match *ccsnoise* $f]} continue
        regexp {sky130_fd_sc_hd__(.*)\.lib$} [file tail $f] -> c
        lappend corners $c
    }
}
set out [file normalize [dict get $opts -out]]
# netlists and LEF as `make liberty` uses them, when built (children inherit env)
if {[env_or NETLIST_DIR ""] eq "" && [file isdirectory [file join $::ROOT build netlists]]} { set ::env(NETLIST_DIR) [file join $::ROOT build netlists] }
if {[env_or BATIK_LEF ""] eq "" && [file exists [file join $::ROOT build lef batik.lef]]} { set ::env(BATIK_LEF) [file join $::ROOT build lef batik.lef] }
puts "corners: netlists [env_or NETLIST_DIR [file join $::ROOT cells]]"
file mkdir $out
set procs [lsort -unique [lmap c $corners {lindex [corner_triple $c] 0}]]
set t0 [clock milliseconds]
# models for every process, written once (tt/ss included: same content)
set mdir [file join $::ROOT build models]
set have 1
foreach p $procs { if {![file exists [file join $mdir ${p}_params.spice]]} { set have 0 } }
if {!$have} { ::charmodels::write $mdir [lsort -unique [concat $procs tt ss]] [env_or MODELS combined] }
# run children, at most -jobs at a time; longest-first is moot (equal work)
set queue $corners; set running {}; set fail {}
proc reap {} {
    global running fail out
    set still {}
    foreach {c pid} $running {
        if {[file exists $out/$c.rc]} {
            if {[string trim [slurp $out/$c.rc]] ne "0"} { lappend fail $c }
        } else { lappend still $c $pid }
    }
    set running $still
}
while {[llength $queue] || [llength $running]} {
    reap
    while {[llength $queue] && [llength $running]/2 < [dict get $opts -jobs]} {
        set queue [lassign $queue c]
        file delete -force $out/$c.rc
        set cmd "tclsh [file join $here corners_all.tcl] -one $c [dict get $opts -n] $out > $out/$c.log 2>&1; echo \$? > $out/$c.rc"
        lappend running $c [exec sh -c $cmd &]
    }
    after 500
}
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set msg [format "corners: %d corners (%s), %dx%d tables, %d parallel: wall %.1f s; failed: %s" \
    [llength $corners] [join $corners { }] [dict get $opts -n] [dict get $opts -n] [dict get $opts -jobs] $dt [expr {[llength $fail] ? $fail : "none"}]]
puts $msg
spit [file join $out runtime.txt] "$msg\n"
foreach c $corners { if {![file exists $out/batik__$c.lib]} { puts "missing $out/batik__$c.lib" } }
exit [expr {[llength $fail] ? 1 : 0}]
