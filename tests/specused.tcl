# tests/specused.tcl -- a value the build actually used, read back from what
# it wrote, against spec/batik.tcl (tests/test_spec.sh; planted copies of
# the same files must fail).
#
#   tclsh tests/specused.tcl lib CORNER FILE   a Liberty of CORNER: its name, operating
#                                              conditions, default_max_transition, slew
#                                              axes reaching it, points per table axis
#   tclsh tests/specused.tcl libset DIR        DIR's batik__*.lib are the CI corners
#   tclsh tests/specused.tcl recheck LOG       char/recheck.tcl's tolerance (tol resim)
#   tclsh tests/specused.tcl func FILE         char/func.tcl's last_run.txt: corners, swing
#   tclsh tests/specused.tcl dml FILE          char/dml.tcl's table header: retention and
#                                              the margin's logic level (tol swing)
#   tclsh tests/specused.tcl bench FILE        reports/order_bench.txt or char_bench.txt: the
#                                              target make bench judged by (spec bench)
#   tclsh tests/specused.tcl citime LINE       scripts/ci_time.sh's verdict line: its limit
#   tclsh tests/specused.tcl vshd FILE         reports/vs_hd.tsv's conditions line: corner,
#                                              input slew and load (spec ci_corners, vs_hd)
#
# Prints "ok spec_NAME: used X, spec Y" or "FAIL spec_NAME: used X, spec Y (FILE)";
# exit 1 on any FAIL.
source [file join [file dirname [file normalize [info script]]] .. spec batik.tcl]
set ::bad 0
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# same NAME USED SPEC SRC: numbers compare as numbers, the rest as strings
proc same {name used want src} {
    set eq [expr {[string is double -strict $used] && [string is double -strict $want]
                  ? abs($used - $want) <= 1e-9 * max(1.0, abs($want)) : $used eq $want}]
    if {$eq} { puts "ok spec_$name: used $used, spec $want" } else {
        puts "FAIL spec_$name: used '$used', spec $want ($src)"; incr ::bad
    }
}
proc grab {re text} { if {[regexp -line $re $text -> v]} { return $v }; return "(none)" }

lassign $argv kind a b
switch -- $kind {
    lib {
        set c $a; set t [slurp $b]
        same lib_name_$c [grab {^library\s*\(\s*"?([^")]+)"?\s*\)} $t] batik__$c $b
        same lib_opcond_$c [grab {default_operating_conditions\s*:\s*"?([^";]+)"?} $t] $c $b
        same lib_vdd_$c [grab {^\s*nom_voltage\s*:\s*([0-9.]+)} $t] [spec corner $c vdd] $b
        same lib_temperature_$c [grab {^\s*nom_temperature\s*:\s*([-0-9.]+)} $t] [spec corner $c temperature] $b
        same lib_max_transition_$c [grab {default_max_transition\s*:\s*([0-9.]+)} $t] [spec limits max_transition] $b
        # every timing template: its slew axis reaches the limit, each axis has
        # the spec's number of points
        set ends {}; set npts {}
        set re {lu_table_template\s*\([^)]*\)\s*\{\s*variable_1[^;]*;\s*variable_2[^;]*;\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"}
        foreach {- i1 i2} [regexp -all -inline $re $t] {
            set x1 [split [string map {" " ""} $i1] ,]; set x2 [split [string map {" " ""} $i2] ,]
            lappend ends [lindex $x1 end]
            lappend npts [llength $x1] [llength $x2]
        }
        if {![llength $ends]} { set ends {(none)}; set npts {(none)} }
        # (at least the limit: no slew the timer allows is extrapolated)
        set e [tcl::mathfunc::min {*}[lmap x $ends {expr {[string is double -strict $x] ? $x : -1}}]]
        same lib_slew_index_covers_limit_$c [expr {$e >= [spec limits max_transition] ? "yes" : "no, ends at $e"}] yes $b
        same lib_points_$c [lsort -unique $npts] [spec char points] $b
    }
    libset {
        set have [lsort [lmap f [glob -nocomplain -directory $a batik__*.lib] {string range [file rootname [file tail $f]] 7 end}]]
        same ci_corners_liberty $have [lsort [spec ci_corners]] $a
    }
    recheck {
        same tol_resim [grab {^# recheck tol (\S+)} [slurp $a]] [spec tol resim] $a
    }
    func {
        set t [slurp $a]
        same func_corners [string map {, " "} [grab {x \d+ corners \(([^)]*)\)} $t]] [spec ci_corners] $a
        same tol_swing_func [grab {swing ([0-9.]+),} $t] [spec tol swing] $a
    }
    dml {
        set t [slurp $a]
        # percentages as the table states them, in VDD
        set r [grab {ok = within ([0-9.]+) % VDD} $t]
        same tol_retention_dml [expr {[string is double -strict $r] ? $r / 100.0 : $r}] [spec tol retention] $a
        set m [grab {output is within ([0-9.]+) % VDD of the right rail} $t]
        same tol_swing_dml_margin [expr {[string is double -strict $m] ? 1.0 - $m / 100.0 : $m}] [spec tol swing] $a
    }
    bench {
        # the targets make bench judged its figures by (committed reports)
        set t [slurp $a]
        if {[regexp {order_bench} $a]} {
            same bench_order_16_s [grab {^target: the 16-device case \(\S+\) exact in under ([0-9.]+) s:} $t] [spec bench order_16_s] $a
        } else {
            same bench_char_2core_s [grab {^target: two CI corners, whole set, under ([0-9.]+) s on 2 cores:} $t] [spec bench char_2core_s] $a
        }
    }
    vshd {
        # the conditions bench/vs_hd.tcl simulated at (committed report)
        set t [slurp $a]
        same vs_hd_corner [grab {^# conditions: corner (\S+) } $t] [lindex [spec ci_corners] 0] $a
        same vs_hd_input_slew [grab {^# conditions: .*, input slew ([0-9.]+) ns} $t] [spec vs_hd input_slew] $a
        same vs_hd_load [grab {^# conditions: .*, load ([0-9.]+) pF$} $t] [spec vs_hd load] $a
    }
    citime {
        same ci_time_limit [grab {limit (\d+) s} $a] [spec ci time_limit_s] "scripts/ci_time.sh"
    }
    default { puts "FAIL specused: unknown kind '$kind'"; exit 2 }
}
exit [expr {$::bad ? 1 : 0}]
