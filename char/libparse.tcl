# char/libparse.tcl -- a small Liberty reader (enough for the re-check):
#   lib_arcs FILE ?GROUP? -> dict cell -> list of arcs
#     GROUP timing (default) or internal_power (tables rise_power/fall_power)
#     arc = dict pin related_pin when timing_sense tables
#     tables = dict NAME {index_1 index_2 values(rows)}; a table without
#     index lines takes them from its lu_table_template/power_lut_template
proc lib_arcs {file {group timing}} {
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\\\n} $t { } t
    regsub -all {/\*.*?\*/} $t {} t
    set r {}
    set stack {}
    set cell ""; set pin ""; set arc {}; set tab ""; set tdata {}
    set tpls {}; set tpl ""
    foreach line [split $t \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> g arg]} {
            set arg [string trim $arg {" }]
            lappend stack $g
            switch $g {
                lu_table_template - power_lut_template { set tab $g; set tpl $arg; set tdata {} }
                cell { set cell $arg }
                pin { set pin $arg }
                timing - internal_power {
                    if {$g eq $group} { set arc [dict create pin $pin related_pin "" when "" timing_sense "" tables {}] }
                }
                cell_rise - cell_fall - rise_transition - fall_transition - rise_power - fall_power {
                    if {[lindex $stack end-1] eq $group} {
                        set tab $g
                        set tdata [expr {[dict exists $tpls $arg] ? [dict get $tpls $arg] : {}}]
                    }
                }
            }
            continue
        }
        if {$line eq "\}"} {
            set g [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {$g eq $group} { dict lappend r $cell $arc }
            if {$tab ne "" && $g eq $tab} {
                if {$g in {lu_table_template power_lut_template}} {
                    dict set tpls $tpl $tdata
                } else {
                    dict set arc tables $tab $tdata
                }
                set tab ""
            }
            continue
        }
        if {[regexp {^(\w+)\s*:\s*"?([^";]*)"?\s*;} $line -> k v] && [lindex $stack end] eq $group} {
            if {$k in {related_pin when timing_sense}} { dict set arc $k $v }
            continue
        }
        if {$tab ne "" && [regexp {^(index_1|index_2|values)\s*\((.*)\)\s*;$} $line -> k v]} {
            set rows {}
            foreach {- s} [regexp -all -inline {"([^"]*)"} $v] {
                lappend rows [lmap x [split $s ,] {string trim $x}]
            }
            if {$k eq "values"} { dict set tdata values $rows } else { dict set tdata $k [lindex $rows 0] }
        }
    }
    return $r
}

# Bilinear interpolation of TABLE (dict index_1 index_2 values) at (x1, x2);
# outside the index range the end segment is extended (as STA tools do).
proc lib_interp {table x1 x2} {
    set i1 [dict get $table index_1]; set i2 [dict get $table index_2]
    set v [dict get $table values]
    set a [seg $i1 $x1]; set b [seg $i2 $x2]
    set xa0 [lindex $i1 $a]; set xa1 [lindex $i1 [expr {$a+1}]]
    set xb0 [lindex $i2 $b]; set xb1 [lindex $i2 [expr {$b+1}]]
    set u [expr {($x1-$xa0)/($xa1-$xa0)}]
    set w [expr {($x2-$xb0)/($xb1-$xb0)}]
    set v00 [lindex $v $a $b]; set v01 [lindex $v $a [expr {$b+1}]]
    set v10 [lindex $v [expr {$a+1}] $b]; set v11 [lindex $v [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$u)*(1-$w)*$v00 + (1-$u)*$w*$v01 + $u*(1-$w)*$v10 + $u*$w*$v11}]
}
proc seg {idx x} {
    set n [llength $idx]
    for {set i 0} {$i < $n-2} {incr i} { if {$x < [lindex $idx [expr {$i+1}]]} { return $i } }
    return [expr {$n-2}]
}
