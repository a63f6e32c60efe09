# flow/spec_check.tcl -- the values the block flow ACTUALLY used, against spec/batik.tcl.
#   tclsh flow/spec_check.tcl RESULTS_DIR SIGNOFF_DIR ?NAME=PATH ...?
# e.g. tclsh flow/spec_check.tcl build/block/results/sky130hd/batik_pcu/batik build/block/signoff/batik
# Reads (each NAME may be replaced by another file with NAME=PATH, to feed
# planted copies):
#   6_final.sdc      RESULTS_DIR: ORFS's write_sdc of flow/block.sdc, the SDC STA reads
#   6_final.v        RESULTS_DIR: the routed netlist (its ports)
#   sta_P.sdc        SIGNOFF_DIR: write_sdc by flow/sta.tcl of the constraints it timed
#                    with at CI corner P (tt, ss)
#   sta_P.log        SIGNOFF_DIR: flow/sta.tcl's log: the corner, Liberty and SPEF it read
#   rcx_RC.log       SIGNOFF_DIR: flow/rcx.tcl's log: the rules file OpenRCX read, the SPEF written
#   5_2_route.log    RESULTS_DIR with results/ -> logs/: ORFS's detailed_route command line
# Prints one line per value, "ok spec_NAME: used X, spec Y" or "FAIL spec_NAME: ...";
# exits 1 on any FAIL (2 on a usage error).
set here [file dirname [file normalize [info script]]]
if {[info exists ::env(BATIK_SPEC)] && $::env(BATIK_SPEC) ne ""} {
    source $::env(BATIK_SPEC)
} else {
    source [file join $here .. spec batik.tcl]
}
if {[llength $argv] < 2} { puts stderr "usage: tclsh flow/spec_check.tcl RESULTS_DIR SIGNOFF_DIR ?NAME=PATH ...?"; exit 2 }
lassign $argv res sig
set over {}
foreach a [lrange $argv 2 end] {
    if {![regexp {^([^=]+)=(.+)$} $a -> k v]} { puts stderr "spec_check: bad argument $a (NAME=PATH)"; exit 2 }
    dict set over $k $v
}
set logs [string map {/results/ /logs/} $res]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
proc path {name dir} {
    global over
    if {[dict exists $over $name]} { return [dict get $over $name] }
    return [file join $dir $name]
}
proc slurp {f} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set s [read $fh]; close $fh; return $s
}
set nfail 0
proc ok {name used want} { puts "ok spec_$name: used $used, spec $want" }
proc bad {name why} { global nfail; incr nfail; puts "FAIL spec_$name: $why" }
proc same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 5e-5} }

# --- the ports of the routed netlist
set vfile [path 6_final.v $res]
set vtext [slurp $vfile]
set inputs {}; set outputs {}
foreach {- dir msb lsb names} [regexp -all -inline {(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);} $vtext] {
    foreach n [split [string map {, " "} $names]] {
        if {$n eq ""} continue
        if {$msb ne ""} {
            for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} { lappend ${dir}s "$n\[$i\]" }
        } else { lappend ${dir}s $n }
    }
}
if {![llength $inputs] || ![llength $outputs]} { bad ports "no input/output ports read from $vfile"; exit 1 }

# --- an SDC file, evaluated in a safe interpreter whose SDC commands record
# what they set: rec(cmd) = list of {flags values objects}
proc sdc_read {file} {
    global inputs outputs
    set text [slurp $file]
    if {$text eq ""} { return -code error "no SDC $file" }
    set i [interp create -safe]
    foreach c {create_clock set_input_delay set_output_delay set_input_transition set_load
               set_timing_derate set_max_transition set_max_capacitance set_max_fanout set_propagated_clock
               set_clock_uncertainty set_clock_latency set_clock_transition set_driving_cell} {
        $i alias $c sdc_cmd $c
    }
    $i alias get_ports sdc_get ports
    $i alias get_clocks sdc_get clocks
    $i alias get_pins sdc_get pins
    $i alias get_nets sdc_get nets
    $i alias all_inputs sdc_all inputs
    $i alias all_outputs sdc_all outputs
    $i alias current_design sdc_design
    $i alias sdc_unknown sdc_cmd unknown
    $i eval {proc unknown {args} { sdc_unknown {*}$args }}
    set ::rec {}
    if {[catch {$i eval $text} err]} { interp delete $i; return -code error "SDC $file: $err" }
    interp delete $i
    return $::rec
}
proc sdc_design {args} { return design }
proc sdc_get {kind args} {
    global inputs outputs
    set pats [lindex $args end]
    if {$kind ne "ports"} { return [lmap x $pats { list $kind $x }] }
    set r {}
    foreach pat $pats {
        set g [string map {\[ \\\[ \] \\\]} $pat]
        foreach p [concat $inputs $outputs] { if {[string match $g $p]} { lappend r $p } }
    }
    return $r
}
proc sdc_all {kind args} {
    global inputs outputs
    set l [expr {$kind eq "inputs" ? $inputs : $outputs}]
    if {"-no_clocks" in $args} { set l [lsearch -all -inline -not -exact $l [spec sdc clock_port]] }
    return $l
}
# value flags of the commands recorded (others are boolean)
set valflags {-name -period -waveform -clock -reference_pin -comment -lib_cell -pin -from -to}
proc sdc_cmd {cmd args} {
    global valflags
    set flags {}; set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in $valflags} { dict set flags $a [lindex $args [incr k]] } else { dict set flags $a 1 }
        } else { lappend pos $a }
    }
    dict lappend ::rec $cmd [list $flags $pos]
    return ""
}

# dict value or a default (not through expr, which rewrites 10.0000 as 10.0)
proc dget {d k default} {
    if {[dict exists $d $k]} { return [dict get $d $k] }
    return $default
}
# the flags of NAMES given in dict F, or DEFAULT when none is
proc present {f names default} {
    set r {}
    foreach t $names { if {[dict exists $f -$t]} { lappend r $t } }
    expr {[llength $r] ? $r : $default}
}
# the values of one SDC: dict NAME -> {used-text ok?}
proc sdc_values {file} {
    global inputs outputs
    set r [sdc_read $file]
    set clkp [spec sdc clock_port]
    set v {}
    # clock: one create_clock on the clock port
    set cc [dget $r create_clock {}]
    if {[llength $cc] != 1} {
        dict set v clock_port [list "[llength $cc] create_clock commands" 0]
        dict set v clock_period [list "[llength $cc] create_clock commands" 0]
    } else {
        lassign [lindex $cc 0] f pos
        set src [concat {*}$pos]
        dict set v clock_port [list $src [expr {$src eq $clkp}]]
        set per [dget $f -period none]
        dict set v clock_period [list $per [same $per [spec sdc clock_period]]]
    }
    # per-port values: every listed port must carry exactly the spec value
    foreach {name cmd ports} [list input_delay set_input_delay [lsearch -all -inline -not -exact $inputs $clkp] \
                                   output_delay set_output_delay $outputs \
                                   input_transition set_input_transition $inputs \
                                   output_load set_load $outputs] {
        set want [spec sdc $name]
        set per {}
        if {[dict exists $r $cmd]} {
            foreach e [dict get $r $cmd] {
                lassign $e f pos
                set val [lindex $pos 0]
                if {$cmd in {set_input_delay set_output_delay} && [dict exists $f -clock] && [concat {*}[dict get $f -clock]] ne "clocks clk"} {
                    set val "${val} (clock [dict get $f -clock])"
                }
                foreach p [concat {*}[lrange $pos 1 end]] { dict lappend per $p $val }
            }
        }
        set vals {}; set miss {}
        foreach p $ports {
            if {![dict exists $per $p]} { lappend miss $p; continue }
            foreach x [dict get $per $p] { dict set vals $x 1 }
        }
        set good [expr {![llength $miss] && [llength [dict keys $vals]] == 1 && [same [lindex [dict keys $vals] 0] $want]}]
        set txt "[join [dict keys $vals] /] on [expr {[llength $ports] - [llength $miss]}] of [llength $ports] [expr {$cmd in {set_input_delay set_input_transition} ? "inputs" : "outputs"}]"
        if {[llength $miss]} { append txt " (none on [join [lrange $miss 0 3] { }][expr {[llength $miss] > 4 ? " ..." : ""}])" }
        dict set v $name [list $txt $good]
    }
    # derates: late and early, on cell and net delays of clock and data paths,
    # rise and fall (no -cell_delay/-net_delay/-cell_check means cell and net delays)
    set d {}
    if {[dict exists $r set_timing_derate]} {
        foreach e [dict get $r set_timing_derate] {
            lassign $e f pos
            set val [lindex $pos 0]
            set types [present $f {cell_delay net_delay cell_check} {cell_delay net_delay}]
            set els   [present $f {early late} {early late}]
            set paths [present $f {clock data} {clock data}]
            set rfs   [present $f {rise fall} {rise fall}]
            if {[llength [lrange $pos 1 end]]} { set types [lmap t $types { string cat $t "(objects)" }] }
            foreach t $types { foreach el $els { foreach pa $paths { foreach rf $rfs { dict set d $el,$t,$pa,$rf $val } } } }
        }
    }
    foreach el {late early} {
        set want [spec derate $el]; set good 1; set txt {}
        foreach t {cell_delay net_delay} {
            set vs {}
            foreach pa {clock data} { foreach rf {rise fall} {
                set x [dget $d $el,$t,$pa,$rf none]
                dict set vs $x 1
                if {![same $x $want]} { set good 0 }
            } }
            lappend txt "[string map {_delay {}} $t] [join [dict keys $vs] /]"
        }
        # a derate on chosen objects or on cell checks is not in the spec: flag it
        foreach k [dict keys $d $el,*] {
            if {[string match *(objects)* $k] || [string match *cell_check* $k]} { set good 0; lappend txt "also [lindex [split $k ,] 1] [dict get $d $k]" }
        }
        dict set v derate_$el [list [join $txt {, }] $good]
    }
    # design limits
    foreach {name cmd} {max_transition set_max_transition max_capacitance set_max_capacitance max_fanout set_max_fanout} {
        set want [spec limits $name]; set vals {}
        if {[dict exists $r $cmd]} {
            foreach e [dict get $r $cmd] {
                lassign $e f pos
                if {[lindex $pos 1] eq "design"} { lappend vals [lindex $pos 0] } else { lappend vals "[lindex $pos 0](on [lrange $pos 1 end])" }
            }
        }
        set good [expr {[llength $vals] == 1 && [same [lindex $vals 0] $want]}]
        dict set v $name [list [join [concat $vals [lrepeat [expr {![llength $vals]}] "none on the design"]] /] $good]
    }
    return $v
}

# --- the SDC records: the routed SDC and the constraints STA timed each corner with
set corners [spec ci_corners]
set records {}
lappend records 6_final.sdc [path 6_final.sdc $res]
foreach C $corners {
    set p [spec corner $C process]
    lappend records sta_$p.sdc [path sta_$p.sdc $sig]
}
set vals {}
foreach {name f} $records {
    if {[catch {dict set vals $name [sdc_values $f]} err]} { bad sdc "$name: $err"; dict set vals $name {} }
}
foreach {name want} [list clock_port [spec sdc clock_port] clock_period [spec sdc clock_period] \
        input_delay [spec sdc input_delay] output_delay [spec sdc output_delay] \
        input_transition [spec sdc input_transition] output_load [spec sdc output_load] \
        derate_late [spec derate late] derate_early [spec derate early] \
        max_transition [spec limits max_transition] max_capacitance [spec limits max_capacitance] \
        max_fanout [spec limits max_fanout]] {
    set used {}; set good 1
    foreach {rn f} $records {
        if {![dict exists $vals $rn $name]} { set good 0; lappend used "nothing ($rn)"; continue }
        lassign [dict get $vals $rn $name] txt g
        lappend used "$txt ($rn)"
        if {!$g} { set good 0 }
    }
    if {$good} { ok $name [join $used {; }] $want } else { bad $name "used [join $used {; }]; spec $want" }
}

# --- RC pairing: the SPEF STA read at each corner was extracted with the rules of spec(rc (corner C rc))
set rcx {}   ;# spef path -> {log rules-read md5}
set rcxlogs [glob -nocomplain [file join $sig rcx_*.log]]
foreach k [dict keys $over rcx_*.log] {
    set rcxlogs [lsearch -all -inline -not -exact $rcxlogs [file join $sig $k]]
    lappend rcxlogs [dict get $over $k]
}
foreach lf $rcxlogs {
    set t [slurp $lf]
    set spef ""; set rules ""; set md5 ""
    regexp -line {^RCX rc \S+ rules \S+ spef (\S+)} $t -> spef
    # what OpenRCX itself says it read (its model-file message), else the script's own line
    if {![regexp -line {Reading extraction model file (\S+)} $t -> rules]} {
        regexp -line {^RCX rc \S+ rules (\S+)} $t -> rules
    }
    regexp -line {^RCX md5 (\S+) } $t -> md5
    if {$spef ne "" && [regexp -line {^RCX ok } $t]} { dict set rcx [file normalize $spef] [list $lf $rules $md5] }
}
proc md5of {f} {
    if {[catch {exec md5sum $f} out]} { return "" }
    return [lindex $out 0]
}
foreach C $corners {
    set p [spec corner $C process]
    set rc [spec corner $C rc]
    set want [file normalize [file join $pdk sky130A libs.tech openlane [spec rc $rc]]]
    set lf [path sta_$p.log $sig]
    set t [slurp $lf]
    set spef ""; set corner ""
    regexp -line "^STA $p spef (\\S+)" $t -> spef
    regexp -line "^STA $p corner (\\S+)" $t -> corner
    set name rc_$C
    if {$corner ne $C} { bad $name "[file tail $lf] times corner '$corner', not $C"; continue }
    if {$spef eq ""} { bad $name "[file tail $lf] read no SPEF; spec rc $rc ([spec rc $rc])"; continue }
    set spef [file normalize $spef]
    if {![dict exists $rcx $spef]} { bad $name "STA read [file tail $spef], which no RCX log wrote; spec rc $rc ([spec rc $rc])"; continue }
    lassign [dict get $rcx $spef] rlog rules md5
    set now [md5of $spef]
    if {$md5 eq "" || $now ne $md5} { bad $name "[file tail $spef] is not the file [file tail $rlog] wrote (md5 $now, logged '$md5')"; continue }
    if {[file normalize $rules] ne $want} {
        bad $name "STA ([file tail $lf]) read [file tail $spef], extracted with [file tail $rules] ([file tail $rlog]); spec rc $rc = [spec rc $rc]"
        continue
    }
    ok $name "[file tail $spef] extracted with [file tail $rules] ([file tail $rlog]), read by [file tail $lf]" "rc $rc = [spec rc $rc]"
}

# --- the Liberty corner of each STA run (flow/sta.tcl checks each library's name and nominal PVT)
foreach C $corners {
    set p [spec corner $C process]
    set lf [path sta_$p.log $sig]
    set t [slurp $lf]
    set libs [regexp -all -inline -line "^STA $p check lib_\\S+ (?:ok|FAIL) .*$" $t]
    set badl [lsearch -all -inline $libs "* FAIL *"]
    if {[llength $libs] && ![llength $badl]} {
        ok corner_$C "[llength $libs] Liberty files, each [join [lsort -unique [lmap l $libs { regexp {library (\S+)} $l -> n; string range $n [string last __ $n]+2 end }]] /] ([file tail $lf])" \
            "temperature [spec corner $C temperature] vdd [spec corner $C vdd]"
    } else {
        bad corner_$C "[file tail $lf]: [expr {[llength $libs] ? [join $badl {; }] : "no Liberty check"}]"
    }
}

# --- the router's seed: ORFS's detailed_route command line
set lf [path 5_2_route.log $logs]
set t [slurp $lf]
if {![regexp -line {^detailed_route .*$} $t cmd]} {
    bad or_seed "no detailed_route command in $lf"
} elseif {![regexp -- {-or_seed (\S+)} $cmd -> seed]} {
    bad or_seed "detailed_route ran without -or_seed ([file tail $lf]); spec [spec seeds orfs]"
} elseif {$seed ne [spec seeds orfs]} {
    bad or_seed "used $seed ([file tail $lf]), spec [spec seeds orfs]"
} else {
    ok or_seed "$seed (detailed_route -or_seed, [file tail $lf])" [spec seeds orfs]
}
exit [expr {$nfail ? 1 : 0}]
