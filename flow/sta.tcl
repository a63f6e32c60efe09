# flow/sta.tcl -- OpenSTA sign-off of the routed block at one corner: a gate.
#   BATIK_CORNER=tt_025C_1v80 BATIK_LIBS="hd_tt.lib batik_tt.lib" BATIK_V=6_final.v \
#   BATIK_SDC=6_final.sdc BATIK_SPEF=6_final.nom.spef BATIK_TOP=batik_pcu \
#   [BATIK_OUT=dir] [BATIK_LABEL=tt] [BATIK_PERIOD=ns] [BATIK_SPEC=spec/batik.tcl] \
#   sta -no_init -exit flow/sta.tcl
# flow/run.sh runs it once per CI corner (spec ci_corners), in a fresh process,
# with that corner's Liberty files and the SPEF of the corner's RC corner
# (spec corner C rc; flow/rcx.tcl). The constraints are the routed block's
# 6_final.sdc (ORFS's write_sdc of flow/block.sdc, which reads spec/batik.tcl;
# write_sdc keeps the derates, checked below). BATIK_PERIOD redefines the clock
# period after read_sdc (the 0.99x / 1.01x runs of flow/run.sh).
# Prints, with P the corner's process (tt, ss):
#   STA P corner|lib|sdc|spef|annotation|derate|path ...   what was read and used
#   STA P check NAME ok|FAIL ...                           each gate
#   STA P ok|FAIL period X setup S hold H wns W tns T critical C slew N cap N fanout N
# and exits 1 on FAIL. Gates: worst setup slack >= 0, worst hold slack >= 0,
# no max transition / max capacitance / max fanout violation (the SDC's design
# limits, spec limits, and the Liberty's own pin limits), every library of the
# corner, a SPEF read with every driven net annotated.
# With BATIK_OUT: the worst setup and hold paths, the limit violators and
# check_setup go to BATIK_OUT/sta_LABEL.rpt, and write_sdc of the constraints
# as timed to BATIK_OUT/sta_LABEL.sdc (the record flow/spec_check.tcl reads).
if {[info exists ::env(BATIK_SPEC)] && $::env(BATIK_SPEC) ne ""} {
    source $::env(BATIK_SPEC)
} else {
    source [file join [file dirname [file normalize [info script]]] .. spec batik.tcl]
}
set C $::env(BATIK_CORNER)
set p [spec corner $C process]
set label [expr {[info exists ::env(BATIK_LABEL)] && $::env(BATIK_LABEL) ne "" ? $::env(BATIK_LABEL) : $p}]
set fails {}
proc check {name okp detail} {
    global p fails
    puts "STA $p check $name [expr {$okp ? "ok" : "FAIL"}] $detail"
    if {!$okp} { lappend fails $name }
}
proc capture_cmd {cmd} {
    set f [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] batik_sta_[pid].txt]
    uplevel #0 "$cmd > $f"
    set fh [open $f]; set s [read $fh]; close $fh; file delete $f
    return $s
}
puts "STA $p corner $C process $p temperature [spec corner $C temperature] vdd [spec corner $C vdd] rc [spec corner $C rc]"

# --- Liberty: every file must be of this corner (library name and nominal PVT)
foreach lib $::env(BATIK_LIBS) {
    set fh [open $lib]; set head [read $fh 20000]; close $fh
    set name ?; set t ?; set v ?
    regexp {library\s*\(\s*"?([^")\s]+)"?\s*\)} $head -> name
    regexp {nom_temperature\s*:\s*([-0-9.]+)} $head -> t
    regexp {nom_voltage\s*:\s*([-0-9.]+)} $head -> v
    set good [expr {[string match *__$C $name] && [string is double -strict $t] && [string is double -strict $v]
                    && abs($t - [spec corner $C temperature]) < 1e-6 && abs($v - [spec corner $C vdd]) < 1e-6}]
    check lib_[file rootname [file tail $lib]] $good "library $name nom_temperature $t nom_voltage $v (file $lib)"
    read_liberty $lib
}
read_verilog $::env(BATIK_V)
link_design $::env(BATIK_TOP)

# --- constraints
read_sdc $::env(BATIK_SDC)
puts "STA $p sdc $::env(BATIK_SDC)"
set fh [open $::env(BATIK_SDC)]; set sdctext [read $fh]; close $fh
if {[regexp -line {^\s*set_timing_derate\s} $sdctext]} {
    puts "STA $p derate from the SDC (write_sdc kept set_timing_derate): [join [regexp -all -inline -line {^\s*set_timing_derate\s.*$} $sdctext] {; }]"
} else {
    # write_sdc dropped them: apply the spec's, and say so
    foreach k {late early} {
        set_timing_derate -$k -cell_delay [spec derate $k]
        set_timing_derate -$k -net_delay  [spec derate $k]
    }
    puts "STA $p derate applied from spec/batik.tcl (the SDC has none): late [spec derate late] early [spec derate early]"
}
set clk [get_clocks clk]
if {[info exists ::env(BATIK_PERIOD)] && $::env(BATIK_PERIOD) ne ""} {
    set src [get_property $clk sources]
    set prop [get_property $clk is_propagated]
    create_clock -name clk -period $::env(BATIK_PERIOD) $src
    set clk [get_clocks clk]
    if {$prop && ![get_property $clk is_propagated]} { set_propagated_clock $clk }
    puts "STA $p period overridden by BATIK_PERIOD: [get_property $clk period] ns"
}
set period [get_property $clk period]
puts "STA $p clock clk period $period propagated [get_property $clk is_propagated] source [get_full_name [get_property $clk sources]]"

# --- parasitics: the SPEF of this corner's RC corner
if {![info exists ::env(BATIK_SPEF)] || $::env(BATIK_SPEF) eq "" || ![file readable $::env(BATIK_SPEF)]} {
    check spef 0 "no SPEF to read (BATIK_SPEF '[expr {[info exists ::env(BATIK_SPEF)] ? $::env(BATIK_SPEF) : ""}]')"
} else {
    set nd 0
    set fh [open $::env(BATIK_SPEF)]
    while {[gets $fh l] >= 0} { if {[string match {\*D_NET *} $l]} { incr nd } }
    close $fh
    puts "STA $p spef $::env(BATIK_SPEF) (spec corner $C rc [spec corner $C rc]; $nd nets with parasitics)"
    read_spef $::env(BATIK_SPEF)
}
set ann [capture_cmd {report_parasitic_annotation -report_unannotated}]
# the summary lines, and the first 20 unannotated pins (all are in the .rpt)
set k 0
foreach l [split [string trim $ann] \n] {
    if {[regexp {^\s*$} $l]} continue
    if {[regexp {^Found } $l] || [incr k] <= 20} { puts "STA $p annotation $l" }
}
set unann 0; set partial 0
regexp {Found (\d+) unannotated drivers} $ann -> unann
regexp {Found (\d+) partially unannotated drivers} $ann -> partial
# an unannotated driver is harmless only when it drives nothing (e.g. CTS's
# clkload dummy cells): count those that have a load
set dangling {}; set loaded {}
set sect ""
foreach l [split $ann \n] {
    if {[regexp {^Found \d+ (partially )?unannotated} $l -> pp]} { set sect [expr {$pp ne "" ? "partial" : "un"}]; continue }
    if {$sect ne "un" || ![regexp {^\s+(\S+)\s*$} $l -> pin]} continue
    set nl 0
    set pobj [get_pins -quiet $pin]
    # a top-level port's net bears its name
    set nets [expr {$pobj ne "" ? [get_nets -quiet -of_objects $pobj] : [get_nets -quiet $pin]}]
    foreach net $nets {
        if {$net eq "NULL" || $net eq ""} continue   ;# an unconnected pin
        foreach q [get_pins -quiet -of_objects $net] { if {[get_property $q direction] eq "input"} { incr nl } }
        foreach q [get_ports -quiet -of_objects $net] { if {[get_property $q direction] eq "output"} { incr nl } }
    }
    if {$nl} { lappend loaded "$pin ($nl loads)" } else { lappend dangling $pin }
}
check annotation [expr {[llength $loaded] == 0 && $partial == 0}] \
    "$unann unannotated drivers, [llength $loaded] of them with loads[expr {[llength $loaded] ? " ([join [lrange $loaded 0 9] {, }])" : ""}], [llength $dangling] driving nothing[expr {[llength $dangling] ? " ([join [lrange $dangling 0 9] {, }])" : ""}]; $partial partially unannotated"

# --- timing
set setup [worst_slack -max]
set hold  [worst_slack -min]
set tns   [total_negative_slack -max]
set wns   [expr {min(0.0, $setup)}]
set timed [expr {abs($setup) < 1e29 && abs($hold) < 1e29}]
check timed $timed "setup and hold paths found"
check setup_slack [expr {$timed && $setup >= 0}] [format "worst setup slack %.4f ns (>= 0)" $setup]
check hold_slack  [expr {$timed && $hold >= 0}]  [format "worst hold slack %.4f ns (>= 0)" $hold]
set crit [expr {$period - $setup}]
set pe [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
if {$pe ne ""} {
    puts [format "STA %s path worst setup: %s -> %s, slack %.4f ns; critical period (period - worst setup slack) %.4f ns" \
        $p [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]] $setup $crit]
}
set pe [lindex [find_timing_paths -path_delay min -group_path_count 1] 0]
if {$pe ne ""} {
    puts [format "STA %s path worst hold: %s -> %s, slack %.4f ns" \
        $p [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]] $hold]
}
# the limit checks (report_check_types first: sta::max_fanout_violation_count
# crashes OpenSTA 3.1.0 unless the fanout check has been run once)
set viol [capture_cmd {report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4}]
set nslew [sta::max_slew_violation_count]
set ncap  [sta::max_capacitance_violation_count]
set nfo   [sta::max_fanout_violation_count]
check max_transition  [expr {$nslew == 0}] "$nslew violations (design limit [spec limits max_transition] ns from the SDC, and the Liberty pin limits)"
check max_capacitance [expr {$ncap == 0}]  "$ncap violations (design limit [spec limits max_capacitance] pF from the SDC, and the Liberty pin limits)"
check max_fanout      [expr {$nfo == 0}]   "$nfo violations (design limit [spec limits max_fanout] from the SDC)"
set verdict [expr {[llength $fails] ? "FAIL" : "ok"}]
puts [format "STA %s %s period %.4f setup %.4f hold %.4f wns %.4f tns %.4f critical %.4f slew %d cap %d fanout %d%s" \
    $p $verdict $period $setup $hold $wns $tns $crit $nslew $ncap $nfo \
    [expr {[llength $fails] ? " failed: [join $fails {, }]" : ""}]]
if {[info exists ::env(BATIK_OUT)] && $::env(BATIK_OUT) ne ""} {
    set f [file join $::env(BATIK_OUT) sta_$label.rpt]
    report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $f
    report_checks -path_delay min -digits 4 >> $f
    set fh [open $f a]; puts $fh $viol; puts $fh $ann; close $fh
    check_setup -verbose >> $f
    report_checks -unconstrained -digits 4 >> $f
    write_sdc -no_timestamp [file join $::env(BATIK_OUT) sta_$label.sdc]
}
if {$verdict ne "ok"} { exit 1 }
