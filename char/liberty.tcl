#!/usr/bin/env tclsh
# char/liberty.tcl -- writes Liberty from char/char.tcl results.
#
#   tclsh char/liberty.tcl [-in build/char/results] [-out build/lib]
#                          [-corners "tt_025C_1v80 ss_100C_1v60"]
#
# One file per corner: OUT/batik__<corner>.lib. The header follows the style
# of the sky130_fd_sc_hd Liberty of the same corner (units, thresholds,
# operating conditions, voltage maps; the values are read from that file,
# not copied text). Cells: function, area, pg pins, pin capacitances, NLDM
# cell_rise/cell_fall/rise_transition/fall_transition, internal_power
# (rise/fall_power) and leakage_power per input state.
# Area: from build/cells/NAME/NAME.lef (SIZE) when the layout exists; else a
# placeholder, the area of the hd neighbour (sum for "a+b+c"), marked TODO.
# A table with a failed measurement is left out (and listed on stderr).
source [file join [file dirname [info script]] cells.tcl]

proc lf {x} { return [format %.7f $x] }
proc lrow {l} { return "\"[join [lmap x $l {lf $x}] {, }]\"" }

# Header values of the hd Liberty of CORNER.
proc hd_header {corner} {
    set r {}
    set fh [open [hd_lib_file $corner]]
    set n 0
    while {[gets $fh line] >= 0 && [incr n] < 400} {
        if {[regexp {^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;} $line -> k v]} {
            if {![dict exists $r $k]} { dict set r $k [string trim $v] }
        }
        if {[regexp {^\s*capacitive_load_unit\(([^)]*)\)} $line -> v]} { dict set r capacitive_load_unit $v }
        if {[regexp {^\s*voltage_map\("(\w+)",\s*([0-9.]+)\)} $line -> p v]} { dict set r vmap,$p $v }
        if {[regexp {^\s*cell \(} $line]} break
    }
    close $fh
    return $r
}

# hd cell areas (for the area placeholder)
proc hd_areas {corner} {
    set r {}; set cur ""
    set fh [open [hd_lib_file $corner]]
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*cell \("sky130_fd_sc_hd__(\w+)"\)} $line -> cur]} continue
        if {$cur ne "" && [regexp {^\s*area\s*:\s*([0-9.]+)} $line -> a]} { dict set r $cur $a; set cur "" }
    }
    close $fh
    return $r
}

proc cell_area {cell hd corner} {
    # the layout's LEF SIZE (merged LEF named by BATIK_LEF, default lib/batik.lef)
    set lef [env_or BATIK_LEF [file join $::ROOT lib batik.lef]]
    if {[file exists $lef] && [regexp "MACRO batik__$cell\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" [slurp $lef] -> w h]} {
        return [list [expr {$w*$h}] "LEF SIZE"]
    }
    error "liberty: no SIZE for batik__$cell in $lef (build the LEF first: make lef)"
}

# Liberty function syntax: "X==Y" is not Liberty; write !(X^Y).
proc lib_function {fn} {
    regsub -all {([A-Za-z_]\w*)\s*==\s*([A-Za-z_]\w*)} $fn {!(\1^\2)} fn
    if {[string first == $fn] >= 0} { error "cannot write function '$fn' in Liberty" }
    return "($fn)"
}

proc has_nan {rows} {
    foreach r $rows { foreach v $r { if {![string is double -strict $v] || $v ne $v || [string match -nocase *nan* $v]} { return 1 } } }
    return 0
}

proc table {ind name tpl i1 i2 rows} {
    set s "$ind$name (\"$tpl\") {\n"
    append s "$ind    index_1([lrow $i1]);\n$ind    index_2([lrow $i2]);\n"
    set vr [lmap r $rows {lrow $r}]
    append s "$ind    values([join $vr ", \\\n$ind        "]);\n$ind}\n"
    return $s
}

proc write_lib {corner resdir outdir} {
    lassign [dict get $::CORNERS $corner] p temp vdd
    set H [hd_header $corner]
    set thr [hd_thresholds $corner]
    # the library cells' results only: a reused build/ may hold stale ones
    set files {}
    foreach cell [lsort [library_cells [read_cell_table]]] {
        set f [file join $resdir $corner $cell.dict]
        if {![file exists $f]} { error "liberty: no result $f (run char/char.tcl)" }
        lappend files $f
    }
    set lib "batik__$corner"
    set n ""
    set o "/* $lib.lib -- written by char/liberty.tcl from batik's own ngspice runs\n"
    append o "   (char/char.tcl: sky130 models, corner $p, [format %g $temp] C, [format %.2f $vdd] V).\n"
    append o "   Header in the style of sky130_fd_sc_hd__$corner.lib. */\n"
    append o "library (\"$lib\") {\n"
    append o "    technology(\"cmos\");\n    delay_model : \"table_lookup\";\n"
    append o "    bus_naming_style : \"%s\[%d\]\";\n"
    foreach k {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit} {
        append o "    $k : \"[dict get $H $k]\";\n"
    }
    append o "    capacitive_load_unit([dict get $H capacitive_load_unit]);\n"
    append o "    revision : 1.0;\n"
    foreach k {default_cell_leakage_power default_fanout_load default_inout_pin_cap default_input_pin_cap default_max_transition default_output_pin_cap default_leakage_power_density} {
        if {[dict exists $H $k]} { append o "    $k : [dict get $H $k];\n" }
    }
    append o "    default_operating_conditions : \"$corner\";\n"
    append o "    operating_conditions (\"$corner\") {\n        voltage : [format %.4f $vdd];\n        process : 1.0;\n        temperature : [format %.1f $temp];\n        tree_type : \"balanced_tree\";\n    }\n"
    append o "    nom_process : 1.0;\n    nom_temperature : [format %.1f $temp];\n    nom_voltage : [format %.4f $vdd];\n"
    foreach k [lsort [dict keys $thr]] { append o "    $k : [format %.1f [dict get $thr $k]];\n" }
    foreach pn {VGND VNB VPB VPWR} {
        set v [expr {$pn in {VGND VNB} ? 0.0 : $vdd}]
        append o "    voltage_map(\"$pn\", [format %.4f $v]);\n"
    }
    # templates (each table carries its own index values)
    set seen {}
    set body ""
    foreach f $files {
        set r [slurp $f]
        set cell [dict get $r cell]
        set i1 [dict get $r index_1]; set i2 [dict get $r index_2]
        set tpl "batik_${p}_[llength $i1]x[llength $i2]"
        set ptpl "batik_pwr_[llength $i1]x[llength $i2]"
        if {![dict exists $seen $tpl]} {
            dict set seen $tpl 1
            append o "    lu_table_template (\"$tpl\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1([lrow $i1]);\n        index_2([lrow $i2]);\n    }\n"
            append o "    power_lut_template (\"$ptpl\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1([lrow $i1]);\n        index_2([lrow $i2]);\n    }\n"
        }
        append body [write_cell $r $corner $tpl $ptpl]
    }
    append o $body "}\n"
    file mkdir $outdir
    spit [file join $outdir $lib.lib] $o
    return [file join $outdir $lib.lib]
}

proc write_cell {r corner tpl ptpl} {
    set cell [dict get $r cell]
    set s [dict get $r static_clk]
    set out [dict get $r output]
    set i1 [dict get $r index_1]; set i2 [dict get $r index_2]
    lassign [cell_area $cell [dict get $r hd] $corner] area asrc
    set o "\n    cell (\"batik__$cell\") {\n"
    append o "        area : [format %.4f $area]; /* $asrc */\n"
    # leakage per state; the cell value is the mean over static-mode states
    set sum 0.0; set cnt 0
    set lk ""
    foreach l [dict get $r leakage] {
        lassign $l st v
        if {[has_nan [list [list $v]]]} { puts stderr "$corner $cell: leakage for $st failed"; continue }
        set terms {}
        foreach {k b} $st { lappend terms [expr {$b ? $k : "!$k"}] }
        append lk "        leakage_power () {\n            value : [lf $v];\n            when : \"[join $terms &]\";\n        }\n"
        if {$s eq "-" || [dict get $st CLK] == $s} { set sum [expr {$sum+$v}]; incr cnt }
    }
    append o "        cell_leakage_power : [lf [expr {$cnt ? $sum/$cnt : 0}]];\n$lk"
    foreach {pn type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        append o "        pg_pin (\"$pn\") {\n            pg_type : \"$type\";\n            voltage_name : \"$pn\";\n"
        if {$pn eq "VGND"} { append o "            related_bias_pin : \"VNB\";\n" }
        if {$pn eq "VPWR"} { append o "            related_bias_pin : \"VPB\";\n" }
        if {$pn in {VNB VPB}} { append o "            physical_connection : \"device_layer\";\n" }
        append o "        }\n"
    }
    set caps [dict get $r pincap]
    foreach pin [dict get $r inputs] {
        set cr {}; set cf {}
        if {[dict exists $caps $pin]} {
            foreach c [dict get $caps $pin] {
                lassign $c a b
                if {[string is double -strict $a] && $a == $a} { lappend cr $a }
                if {[string is double -strict $b] && $b == $b} { lappend cf $b }
            }
        }
        set rc [expr {[llength $cr] ? [::tcl::mathop::+ {*}$cr]/[llength $cr] : 0}]
        set fc [expr {[llength $cf] ? [::tcl::mathop::+ {*}$cf]/[llength $cf] : 0}]
        append o "        pin (\"$pin\") {\n            direction : \"input\";\n"
        append o "            capacitance : [lf [expr {($rc+$fc)/2}]];\n            rise_capacitance : [lf $rc];\n            fall_capacitance : [lf $fc];\n"
        append o "            clock : \"false\";\n            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append o "            max_transition : [lf [lindex $i1 end]];\n        }\n"
    }
    append o "        pin (\"$out\") {\n            direction : \"output\";\n"
    append o "            function : \"[lib_function [dict get $r function]]\";\n"
    if {$s ne "-"} { append o "            /* DML: function in static mode (CLK held [expr {$s ? {high} : {low}}]); CLK arcs = dynamic-mode precharge/evaluate */\n" }
    append o "            max_capacitance : [lf [lindex $i2 end]];\n            max_transition : [lf [lindex $i1 end]];\n"
    append o "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n            power_down_function : \"(!VPWR + VGND)\";\n"
    set ind "                "
    foreach a [dict get $r arcs] {
        set t [dict get $a tables]
        set w [dict get $a when]
        set pw ""
        foreach {grp key} {rise_power energy_rise fall_power energy_fall} {
            if {[has_nan [dict get $t $key]]} { puts stderr "$corner $cell [dict get $a pin]: $grp dropped (failed measurement)"; continue }
            append pw [table $ind $grp $ptpl $i1 $i2 [dict get $t $key]]
        }
        if {$pw ne ""} {
            append o "            internal_power () {\n                related_pin : \"[dict get $a pin]\";\n"
            if {$w ne ""} { append o "                when : \"$w\";\n" }
            append o $pw "            }\n"
        }
        set tm ""
        foreach {dir} {rise fall} {
            if {[has_nan [dict get $t cell_$dir]] || [has_nan [dict get $t trans_$dir]]} {
                puts stderr "$corner $cell [dict get $a pin] ([dict get $a sense] $w): cell_$dir/${dir}_transition dropped (failed measurement)"
                continue
            }
            append tm [table $ind cell_$dir $tpl $i1 $i2 [dict get $t cell_$dir]]
            append tm [table $ind ${dir}_transition $tpl $i1 $i2 [dict get $t trans_$dir]]
        }
        if {$tm eq ""} continue
        append o "            timing () {\n                related_pin : \"[dict get $a pin]\";\n"
        append o "                timing_sense : \"[dict get $a sense]\";\n                timing_type : \"combinational\";\n"
        if {$w ne ""} { append o "                when : \"$w\";\n                sdf_cond : \"[string map {& " && " ! ~} $w]\";\n" }
        if {[dict get $a kind] eq "clk"} {
            set pre [join [lmap {q b} [dict get $a pre] {expr {$b ? $q : "!$q"}}] &]
            append o "                /* dynamic mode: CLK to precharge level and back to evaluate; the data inputs move with CLK to $pre (a DML driver's precharge state) and back */\n"
        }
        append o $tm "            }\n"
    }
    append o "        }\n    }\n"
    return $o
}

proc main {argv} {
    set opts [dict create -in [file join $::ROOT build char results] -out [file join $::ROOT build lib] -corners [dict keys $::CORNERS]]
    foreach {k v} $argv { dict set opts $k $v }
    foreach c [dict get $opts -corners] {
        puts "liberty: [write_lib $c [dict get $opts -in] [dict get $opts -out]]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} { main $argv }
