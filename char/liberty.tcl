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
# Area: the LEF SIZE (BATIK_LEF). A table with a failed measurement is left
# out (and listed on stderr).
# Compact, so that lib/ stays small: each distinct pair of index vectors is
# one template and the tables name it (no index lines of their own); table
# entries carry 4 significant digits (at most 7 decimals, the old
# resolution), timing entries rounded up so that a table never drops below
# what was simulated, the others to nearest; a table on one line; 2 spaces
# a level.
source [file join [file dirname [info script]] cells.tcl]

proc lf {x} { return [format %.7f $x] }
proc lrow {l} { return "\"[join [lmap x $l {lf $x}] {, }]\"" }

# A table entry: 4 significant digits, at most 7 decimals, at least one;
# DIR up rounds toward +inf (timing), near to nearest.
proc tnum {x {dir near}} {
    if {$x == 0} { return 0.0 }
    set d [expr {min(7, max(1, 3 - int(floor(log10(abs($x))))))}]
    set sc [expr {10.0**$d}]
    set v [expr {$dir eq "up" ? ceil($x*$sc - 1e-6)/$sc : round($x*$sc)/$sc}]
    set t [format %.${d}f $v]
    regsub {(\.\d*?[1-9])0+$|(\.0)0+$} $t {\1\2} t
    return $t
}
proc trow {l dir} { return "\"[join [lmap x $l {tnum $x $dir}] ,]\"" }
# A table rounded as it is written (rows of numbers).
proc tround {rows dir} { return [lmap r $rows {lmap x $r {tnum $x $dir}}] }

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

# Area = the LEF SIZE width x height of the cell's MACRO (merged LEF named
# by BATIK_LEF, default lib/batik.lef).
proc cell_area {cell} {
    set lef [env_or BATIK_LEF [file join $::ROOT lib batik.lef]]
    lassign [lef_size $lef $cell] w h
    return [expr {$w*$h}]
}
proc lef_size {lef cell} {
    if {![file exists $lef]} { error "liberty: no LEF $lef (build it first: make lef)" }
    set t [slurp $lef]
    set i [string first "MACRO batik__$cell\n" $t]
    set e [string first "END batik__$cell\n" $t [expr {max($i,0)}]]
    if {$i < 0 || $e < 0 || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $t $i $e] -> w h]} {
        error "liberty: no SIZE for batik__$cell in $lef (build the LEF first: make lef)"
    }
    return [list $w $h]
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

# A table group: the indices come from its template; ROWS as written
# (tround), all on one line, a quoted string per index_1 row.
proc table {ind name tpl rows} {
    set vr [lmap r $rows {string cat \" [join $r ,] \"}]
    return "$ind$name (\"$tpl\") {\n$ind    values([join $vr ,]);\n$ind}\n"
}

proc write_lib {corner resdir outdir} {
    lassign [dict get $::CORNERS $corner] p temp vdd
    set H [hd_header $corner]
    # one slew limit for the whole file: the header's, on every pin
    set mt [dict get $H default_max_transition]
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
    append o "   Header in the style of sky130_fd_sc_hd__$corner.lib.\n"
    append o "   Timing: one arc per input pin and sense; each entry is the worst over every input state\n"
    append o "   in which that pin switches the output that way (all of them simulated).\n"
    append o "   internal_power: energy per output edge from the supply charge in the edge window x VDD,\n"
    append o "   minus C_load VDD^2 / 2 (the switching part, which the timer adds); mean over the states.\n"
    append o "   Leakage: DC operating point per static input state, gmin [format %g $::LEAK_GMIN] S (char/README.md).\n"
    append o "   DML cells (dont_use): leakage in static mode only; CLK arcs assume the data inputs\n"
    append o "   move with CLK, as in a DML chain (comment at each DML output pin). */\n"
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
    # one template pair per distinct pair of index vectors (the hd
    # neighbours'), named after the first neighbour that has it
    set seen {}
    set body ""
    foreach f $files {
        set r [slurp $f]
        set i1 [dict get $r index_1]; set i2 [dict get $r index_2]
        if {![dict exists $seen [list $i1 $i2]]} {
            set nb [lindex [split [dict get $r hd] +] end]
            set tpl "batik_${p}_$nb"; set ptpl "batik_pwr_${p}_$nb"
            dict set seen [list $i1 $i2] [list $tpl $ptpl]
            append o "    lu_table_template (\"$tpl\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1([lrow $i1]);\n        index_2([lrow $i2]);\n    }\n"
            append o "    power_lut_template (\"$ptpl\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1([lrow $i1]);\n        index_2([lrow $i2]);\n    }\n"
        }
        lassign [dict get $seen [list $i1 $i2]] tpl ptpl
        append body [write_cell $r $corner $tpl $ptpl $mt]
    }
    append o $body "}\n"
    # 2 spaces a level (the text above is written with 4)
    set o [join [lmap l [split $o \n] {
        regexp {^( *)(.*)$} $l -> sp rest
        string cat [string repeat " " [expr {[string length $sp]/2}]] $rest
    }] \n]
    file mkdir $outdir
    spit [file join $outdir $lib.lib] $o
    return [file join $outdir $lib.lib]
}

# Element-wise reduction of equally shaped tables (lists of rows): max or
# mean; a NaN (failed measurement) anywhere in a position gives NaN there.
proc tab_reduce {tabs op} {
    set out {}
    set nr [llength [lindex $tabs 0]]
    for {set i 0} {$i < $nr} {incr i} {
        set row {}
        set nc [llength [lindex $tabs 0 $i]]
        for {set j 0} {$j < $nc} {incr j} {
            set vs [lmap t $tabs {lindex $t $i $j}]
            if {[has_nan [list $vs]]} { lappend row NaN; continue }
            lappend row [expr {$op eq "max" ? [::tcl::mathfunc::max {*}$vs] : [::tcl::mathop::+ {*}$vs]/double([llength $vs])}]
        }
        lappend out $row
    }
    return $out
}

# Tables of a group of per-state arcs: timing entries (cell_*, trans_*) the
# worst (max) over the states; with KIND power, the energy entries, their mean.
proc group_tables {arcs g {kind timing}} {
    set ms [lmap j [dict get $g members] {lindex $arcs $j}]
    set keys [expr {$kind eq "power" ? {energy_rise energy_fall} : {cell_rise cell_fall trans_rise trans_fall}}]
    set op [expr {$kind eq "power" ? "mean" : "max"}]
    set t {}
    foreach key $keys { dict set t $key [tab_reduce [lmap a $ms {dict get $a tables $key}] $op] }
    return $t
}

# Linear interpolation of Y over the ascending X at x (end segments extended).
proc interp1 {xs ys x} {
    set n [llength $xs]
    set k 0
    while {$k < $n-2 && $x > [lindex $xs $k+1]} { incr k }
    set x0 [lindex $xs $k]; set x1 [lindex $xs $k+1]
    set y0 [lindex $ys $k]; set y1 [lindex $ys $k+1]
    return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
}

# max_capacitance of an output: the smallest load at which one of its
# transition tables (TRANS: list of tables, rows per index_1 slew) reaches
# MT, at every input slew the library allows (the table's slews up to MT,
# and MT itself, interpolated between rows), found by linear interpolation
# along the load axis; the largest load of the table when none reaches MT
# there (the cell was not characterised beyond it). Rounded down to the
# 1e-7 pF the file writes, so that the written limit stays on the safe side.
proc max_cap {trans i1 i2 mt} {
    set slews [lmap x $i1 {expr {$x <= $mt ? $x : [continue]}}]
    if {$mt <= [lindex $i1 end]} { lappend slews $mt }
    set best [lindex $i2 end]
    foreach t $trans {
        foreach s $slews {
            # the row at slew s: interpolate every load column along index_1
            set ncol [llength $i2]
            set row {}
            for {set j 0} {$j < $ncol} {incr j} { lappend row [interp1 $i1 [lmap r $t {lindex $r $j}] $s] }
            if {[lindex $row 0] >= $mt} {
                error "output transition [lindex $row 0] ns at the smallest load already exceeds max_transition $mt ns (slew $s ns)"
            }
            for {set j 1} {$j < $ncol} {incr j} {
                if {[lindex $row $j] >= $mt} {
                    set y0 [lindex $row $j-1]; set y1 [lindex $row $j]
                    set x0 [lindex $i2 $j-1]; set x1 [lindex $i2 $j]
                    set best [expr {min($best, $x0 + ($x1-$x0)*($mt-$y0)/($y1-$y0))}]
                    break
                }
            }
        }
    }
    return [expr {floor($best*1e7)/1e7}]
}

proc write_cell {r corner tpl ptpl mt} {
    set cell [dict get $r cell]
    set s [dict get $r static_clk]
    set out [dict get $r output]
    set i1 [dict get $r index_1]; set i2 [dict get $r index_2]
    set area [cell_area $cell]
    set o "\n    cell (\"batik__$cell\") {\n"
    append o "        area : [format %.4f $area]; /* LEF SIZE */\n"
    # drives of one function share a footprint (OpenROAD may swap them)
    append o "        cell_footprint : \"batik__[regsub {_\d+$} $cell {}]\";\n"
    if {$s ne "-"} {
        # a mapper reads the static-mode function and would leave CLK
        # floating: DML cells are instantiated on purpose only (README)
        append o "        dont_use : true;\n"
    }
    # Leakage per static state (DC op at LEAK_GMIN, common.tcl). DML cells:
    # only the static-mode states (CLK at its static level); with CLK at the
    # precharge level the precharge device fights the evaluating network in
    # an unheaded/unfooted cell (dmlnand2b_1 at tt, A=B=0, CLK=1: ~0.3 mW),
    # and that level belongs to the dynamic mode, whose energy the CLK arc's
    # internal_power holds. cell_leakage_power is the mean of the listed states.
    set sum 0.0; set cnt 0
    set lk ""
    foreach l [dict get $r leakage] {
        lassign $l st v
        if {$s ne "-" && [dict get $st CLK] != $s} continue
        if {[has_nan [list [list $v]]]} { puts stderr "$corner $cell: leakage for $st failed"; continue }
        append lk "        leakage_power () {\n            value : [lf $v];\n            when : \"[state_when $st]\";\n        }\n"
        set sum [expr {$sum+$v}]; incr cnt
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
        append o "            max_transition : [lf $mt];\n        }\n"
    }
    set arcs [dict get $r arcs]
    set tgroups [timing_groups $arcs $s]
    set tt {}
    set trans {}
    foreach g $tgroups {
        # rounded up as written; max_capacitance is read from these
        set t [dict map {key rows} [group_tables $arcs $g] {
            expr {[has_nan $rows] ? $rows : [tround $rows up]}
        }]
        lappend tt $t
        foreach key {trans_rise trans_fall} {
            if {![has_nan [dict get $t $key]]} { lappend trans [dict get $t $key] }
        }
    }
    # (on the axes as the file writes them, so that a reader interpolating
    # the written tables finds the same limit)
    if {[catch {max_cap $trans [lmap x $i1 {lf $x}] [lmap x $i2 {lf $x}] $mt} mc]} { error "liberty: $corner $cell: $mc" }
    append o "        pin (\"$out\") {\n            direction : \"output\";\n"
    append o "            function : \"[lib_function [dict get $r function]]\";\n"
    if {$s ne "-"} {
        append o "            /* DML: function in static mode (CLK held [expr {$s ? {high} : {low}}]). The CLK arcs are the dynamic mode's\n"
        append o "               precharge and evaluate edges, measured with the data inputs moving with CLK (to a DML\n"
        append o "               driver's precharge state and back); they hold only where the data inputs do that. */\n"
    }
    append o "            max_capacitance : [format %.7f $mc];\n            max_transition : [lf $mt];\n"
    append o "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n            power_down_function : \"(!VPWR + VGND)\";\n"
    set ind "                "
    foreach g [power_groups $arcs $s] {
        set t [group_tables $arcs $g power]
        set w [dict get $g when]
        set pw ""
        foreach {grp key} {rise_power energy_rise fall_power energy_fall} {
            if {[has_nan [dict get $t $key]]} { puts stderr "$corner $cell [dict get $g pin]: $grp dropped (failed measurement)"; continue }
            append pw [table $ind $grp $ptpl [tround [dict get $t $key] near]]
        }
        if {$pw ne ""} {
            append o "            internal_power () {\n                related_pin : \"[dict get $g pin]\";\n"
            if {$w ne ""} { append o "                when : \"$w\";\n" }
            append o $pw "            }\n"
        }
    }
    foreach g $tgroups t $tt {
        set w [dict get $g when]
        set tm ""
        foreach {dir} {rise fall} {
            if {[has_nan [dict get $t cell_$dir]] || [has_nan [dict get $t trans_$dir]]} {
                puts stderr "$corner $cell [dict get $g pin] ([dict get $g sense] $w): cell_$dir/${dir}_transition dropped (failed measurement)"
                continue
            }
            append tm [table $ind cell_$dir $tpl [dict get $t cell_$dir]]
            append tm [table $ind ${dir}_transition $tpl [dict get $t trans_$dir]]
        }
        if {$tm eq ""} continue
        append o "            timing () {\n                related_pin : \"[dict get $g pin]\";\n"
        append o "                timing_sense : \"[dict get $g sense]\";\n                timing_type : \"combinational\";\n"
        if {$w ne ""} { append o "                when : \"$w\";\n                sdf_cond : \"[string map {& " && " | " || " ! ~} $w]\";\n" }
        if {[dict get $g kind] eq "clk"} {
            set a [lindex $arcs [lindex [dict get $g members] 0]]
            set pre [state_when [dict get $a pre]]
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
