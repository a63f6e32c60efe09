# flow/sta.tcl -- OpenSTA timing of the routed block at one corner.
#   BATIK_CORNER=tt BATIK_LIBS="hd_tt.lib batik_tt.lib" BATIK_V=6_final.v \
#   BATIK_SDC=6_final.sdc BATIK_SPEF=6_final.spef BATIK_TOP=batik_pcu [BATIK_OUT=dir] \
#   sta -no_init -exit flow/sta.tcl
# flow/run.sh runs it once per corner (fresh process: one corner's Liberty each).
# Prints (ns)  STA CORNER wns W tns T setup S hold H
# wns = min(0, worst setup slack), as ORFS reports it. With BATIK_OUT, the
# worst setup and hold paths go to BATIK_OUT/sta_CORNER.rpt.
set c $::env(BATIK_CORNER)
foreach lib $::env(BATIK_LIBS) { read_liberty $lib }
read_verilog $::env(BATIK_V)
link_design $::env(BATIK_TOP)
read_sdc $::env(BATIK_SDC)
if {[info exists ::env(BATIK_SPEF)] && $::env(BATIK_SPEF) ne ""} { read_spef $::env(BATIK_SPEF) }
proc grab {cmd} {
    set s [eval $cmd]
    if {$s eq ""} { set s [capture $cmd] }
    return $s
}
proc capture {cmd} {
    set f /tmp/batik_sta_[pid].txt
    eval "$cmd > $f"
    set fh [open $f]; set s [read $fh]; close $fh; file delete $f
    return $s
}
regexp {(-?[0-9.]+)} [capture {report_worst_slack -max -digits 4}] -> setup
regexp {(-?[0-9.]+)} [capture {report_worst_slack -min -digits 4}] -> hold
regexp {(-?[0-9.]+)} [capture {report_tns -digits 4}] -> tns
set wns [expr {min(0.0, $setup)}]
puts [format "STA %s wns %.4f tns %s setup %s hold %s" $c $wns $tns $setup $hold]
if {[info exists ::env(BATIK_OUT)]} {
    set f $::env(BATIK_OUT)/sta_$c.rpt
    report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $f
    report_checks -path_delay min -digits 4 >> $f
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $f
    report_checks -unconstrained -digits 4 >> $f
}
