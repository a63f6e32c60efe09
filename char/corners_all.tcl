#!/usr/bin/env tclsh
# char/corners_all.tcl -- `make corners`: Liberty for every corner that
# sky130_fd_sc_hd ships a Liberty for ($PDK_ROOT/.../sky130_fd_sc_hd/lib/*.lib,
# ccsnoise excluded) -> build/corners/batik__<corner>.lib
#
#   tclsh char/corners_all.tcl ?-jobs N? ?-n 7|5? ?-corners "c1 c2"? ?-out DIR? ?-report FILE?
# Writes OUT/corners_all.txt (and FILE): pass/fail per corner, wall time, cores.
# NETLIST_DIR defaults to build/netlists (common.tcl), BATIK_LEF to
# build/lef/batik.lef when present (liberty.tcl says what it uses without).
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

# Verdict per corner: the child ended 0, wrote its Liberty with every
# measurement in it, and OpenSTA reads that Liberty without warning or error.
proc verdict {out c} {
    set why {}
    set rc [expr {[file exists $out/$c.done] ? [job_rc $out $c] : "missing"}]
    if {$rc ne "0"} { lappend why "exit $rc" }
    set lib $out/batik__$c.lib
    set run [file join $out char_$c last_run.txt]
    set cw -
    if {[file exists $run] && [regexp {wall ([0-9.]+) s.*, (\d+) failed measurements} [slurp $run] -> cw miss]} {
        if {$miss} { lappend why "$miss failed measurements" }
    } else { lappend why "no char summary" }
    if {![file exists $lib]} {
        lappend why "no Liberty"
    } else {
        spit $out/sta_$c.tcl "read_liberty $lib\nputs STA_READ_DONE\n"
        catch {exec sta -no_init -exit $out/sta_$c.tcl 2>@1} log
        if {[regexp -nocase -line {^.*(warning|error).*$} $log msg] || ![string match *STA_READ_DONE* $log]} {
            lappend why "OpenSTA: [expr {[info exists msg] ? $msg : {did not finish}}]"
        }
    }
    return [list [expr {[llength $why] ? "FAIL" : "pass"}] $cw [join $why {; }]]
}
# -verdict OUT CORNER: that verdict alone (tests/test_char.sh)
if {[lindex $argv 0] eq "-verdict"} {
    source [file join $here common.tcl]
    puts [verdict {*}[lrange $argv 1 2]]
    exit 0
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

source [file join $here cells.tcl]
set opts [dict create -jobs [exec nproc] -n [env_or CHAR_N 7] -corners "" -out [file join $::ROOT build corners] -report ""]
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
if {[env_or BATIK_LEF ""] eq "" && [file exists [file join $::ROOT build lef batik.lef]]} { set ::env(BATIK_LEF) [file join $::ROOT build lef batik.lef] }
puts "corners: netlists $::NETLIST_DIR"
file mkdir $out
set procs [lsort -unique [lmap c $corners {lindex [corner_triple $c] 0}]]
set t0 [clock milliseconds]
# models for every process, written once (tt/ss included: same content)
set mdir [file join $::ROOT build models]
set have 1
foreach p $procs { if {![file exists [file join $mdir ${p}_params.spice]]} { set have 0 } }
if {!$have} { ::charmodels::write $mdir [lsort -unique [concat $procs tt ss]] [env_or MODELS combined] }
# run children, at most -jobs at a time (equal work: no ordering)
set names {}
foreach c $corners {
    jobs_wait $out $names [expr {[dict get $opts -jobs]-1}]
    job_start $out $c "tclsh [file join $here corners_all.tcl] -one $c [dict get $opts -n] $out"
    lappend names $c
}
jobs_wait $out $names
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set rows {}; set nfail 0
foreach c $corners {
    lassign [verdict $out $c] v cw why
    if {$v ne "pass"} { incr nfail }
    append rows [format "%-16s %-4s %8s  %s\n" $c $v $cw $why]
}
set msg [format "corners: %d corners, %dx%d tables, %d in parallel on %d cores: wall %.1f s; %d pass, %d FAIL" \
    [llength $corners] [dict get $opts -n] [dict get $opts -n] [dict get $opts -jobs] [exec nproc] $dt [expr {[llength $corners]-$nfail}] $nfail]
puts $msg
set rep "# corners_all.txt -- written by char/corners_all.tcl ([clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1])\n"
append rep "# every corner sky130_fd_sc_hd ships a Liberty for -> $out/batik__<corner>.lib\n"
append rep "# netlists: $::NETLIST_DIR; [llength [library_cells [read_cell_table]]] cells; one child (one ngspice process) per corner\n"
append rep "# pass = child exit 0, Liberty written with no failed measurement, OpenSTA reads it without warning/error\n"
append rep "# char_wall_s: that corner's char.tcl wall time (its cells one after another)\n"
append rep [format "%-16s %-4s %8s  %s\n" corner pass char_wall_s why] $rows $msg \n
spit [file join $out corners_all.txt] $rep
if {[dict get $opts -report] ne ""} { spit [dict get $opts -report] $rep }
exit [expr {$nfail ? 1 : 0}]
