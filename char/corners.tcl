#!/usr/bin/env tclsh
# char/corners.tcl -- proves that the corner-suffixed models let tt_025C_1v80
# and ss_100C_1v60 run in ONE ngspice session (models parsed once) with the
# same results as a fresh load of each corner of libs.tech/combined.
#   tclsh char/corners.tcl [OUT]      (default reports/corners.txt)
# Bench: batik__inv_1 from NETLIST_DIR, 20 ps input edges, 5 fF load.
source [file join [file dirname [info script]] common.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $::ROOT reports corners.txt]}]
set run [file join $::ROOT build char corners]
file mkdir $run
write_spiceinit $run
set mdir [ensure_models {tt ss}]
set cell inv_1
set net [slurp [file join $::NETLIST_DIR $cell.spice]]
set lib [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice]

proc bench {sfx subckt vdd} {
    set h [expr {$vdd/2.0}]
    return "X$sfx a$sfx y$sfx 0 0 vp$sfx vp$sfx $subckt
vp$sfx vp$sfx 0 $vdd
va$sfx a$sfx 0 pulse(0 $vdd 100p 20p 20p 1n 2n)
c$sfx y$sfx 0 5f"
}
proc meas {sfx vdd} {
    set h [expr {$vdd/2.0}]
    return "meas tran tphl_$sfx trig v(a$sfx) val=$h rise=1 targ v(y$sfx) val=$h fall=1
meas tran tplh_$sfx trig v(a$sfx) val=$h fall=1 targ v(y$sfx) val=$h rise=1"
}

set res {}
# 1. fresh load of each corner
foreach {cn spec} $::CORNERS {
    lassign $spec p temp vdd
    spit [file join $run fresh_$p.sp] "* fresh $cn\n.lib $lib $p\n.temp $temp\n$net\n[bench $p batik__$cell $vdd]
.control\ntran 1p 2n\n[meas $p $vdd]\n.endc\n.end\n"
    lassign [run_ngspice $run fresh_$p.sp] t o
    dict set res fresh $p [meas_values $o]
    dict set res fresh_t $p $t
}
# 1b. load-only cost of the kit library (one corner) and of both suffixed copies
spit [file join $run load_lib.sp] "* load only\n.lib $lib tt\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n"
lassign [run_ngspice $run load_lib.sp] tlib -
# 2. one session: both corners in one deck, models parsed once, corner switched
# by temperature between two transient analyses
set deck "* one session tt+ss\n.include $mdir/common.spice\n"
set ctl ""
foreach {cn spec} $::CORNERS {
    lassign $spec p temp vdd
    set g {}
    set nl [::charmodels::netlist_for_corner $net $p g]
    spit [file join $run one_$p.models] [::charmodels::geom_models $mdir $p $g]
    append deck ".include [file join $run one_$p.models]\n" $nl \n [bench $p batik__${cell}_$p $vdd] \n
    append ctl "option temp=$temp\ntran 1p 2n\n[meas $p $vdd]\n"
}
spit [file join $run one.sp] "$deck\n.control\n$ctl.endc\n.end\n"
lassign [run_ngspice $run one.sp] tone o
dict set res one [meas_values $o]
spit [file join $run load_one.sp] "* load only\n.include $mdir/common.spice\n.include $run/one_tt.models\n.include $run/one_ss.models\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n"
lassign [run_ngspice $run load_one.sp] tlone -

set fh [open $out w]
puts $fh "# corners.txt -- written by char/corners.tcl ([clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}])"
puts $fh "# bench: batik__$cell ($::NETLIST_DIR), 20 ps edges, 5 fF, delays at VDD/2"
puts $fh "# reference: fresh ngspice load of libs.tech/combined/sky130.lib.spice per corner"
puts $fh "# one-session: build/models/{common,tt,ss}.spice (char/models.tcl, MODELS=[env_or MODELS combined]): every corner parameter and"
puts $fh "#   model name suffixed _<corner>; the bin of each device geometry copied out of the kit subckt (per-geometry .model); both corners in one deck,"
puts $fh "#   corner = instance of batik__${cell}_<c> on <c>-suffixed models; temperature switched by 'option temp' between tran runs"
puts $fh [format "%-14s %-5s %12s %12s %9s" corner arc fresh_ps one_ps diff_pct]
set worst 0
foreach {cn spec} $::CORNERS {
    set p [lindex $spec 0]
    foreach a {tphl tplh} {
        set f [expr {[dict get $res fresh $p ${a}_$p]*1e12}]
        set s [expr {[dict get $res one ${a}_$p]*1e12}]
        set d [expr {abs($s-$f)/$f*100}]
        if {$d > $worst} { set worst $d }
        puts $fh [format "%-14s %-5s %12.3f %12.3f %9.4f" $cn $a $f $s $d]
    }
}
puts $fh [format "worst_diff_pct %.4f (limit 1)" $worst]
puts $fh [format "wall_s fresh_tt %.2f fresh_ss %.2f sum %.2f" [dict get $res fresh_t tt] [dict get $res fresh_t ss] [expr {[dict get $res fresh_t tt]+[dict get $res fresh_t ss]}]]
puts $fh [format "wall_s one_session_both_corners %.2f" $tone]
puts $fh [format "load_only_s kit_combined_one_corner %.2f suffixed_per_geometry_both_corners %.2f saved_per_CI_run %.2f" $tlib $tlone [expr {2*$tlib-$tlone}]]
close $fh
puts [slurp $out]
exit [expr {$worst < 1 ? 0 : 1}]
