# tests/libtruth.tcl -- checks that a batik Liberty file tells the truth
# about what it states (sourced by tests/test_libtruth.tcl). Each check
# returns a list of faults (empty = pass), so that a planted copy can be
# run through the same code and must give at least one.
#
# The sensitising states are enumerated here from the function column of
# cells/hd_neighbours.tsv with this file's own evaluator, not with char/'s
# arc search.
set ::BATIK_VERILOG_NOMAIN 1
source [file join $::ROOT char verilog.tcl]   ;# batik::lib (Liberty reader)
source [file join $::ROOT char cells.tcl]      ;# read_cell_table, slurp, spit
source [file join $::ROOT char libparse.tcl]   ;# lib_interp

# the library cells of cells/hd_neighbours.tsv: dict cell -> {function static_clk output inputs ...}
proc lt_table {} {
    set t [read_cell_table]
    return [dict filter $t script {c -} {expr {$c in [library_cells $t]}}]
}

# The cell's function at one assignment (dict pin -> 0/1): the function
# text with each name replaced by its value, read as a Tcl expression
# (^ & | ! == on 0/1 mean what they mean in the table).
proc lt_eval {fn assign} {
    set e $fn
    foreach p [lsort -decreasing [dict keys $assign]] {
        regsub -all "\\m$p\\M" $e [dict get $assign $p] e
    }
    return [expr "($e) ? 1 : 0"]
}
# A Liberty `when` (! & | ^ and parentheses) at an assignment.
proc lt_when {w assign} {
    if {$w eq ""} { return 1 }
    set e [string map {& " && " | " || "} $w]
    foreach p [lsort -decreasing [dict keys $assign]] {
        regsub -all "\\m$p\\M" $e [dict get $assign $p] e
    }
    return [expr "($e) ? 1 : 0"]
}

# Every sensitising state of a cell's data pins: list of {pin sense state}
# (state: dict of every other input, CLK at its static level for DML).
proc lt_states {row} {
    set ins [dict get $row inputs]
    set s [dict get $row static_clk]
    set data [lsearch -all -inline -not -exact $ins CLK]
    set out {}
    foreach p $data {
        set others [lsearch -all -inline -not -exact $data $p]
        set n [llength $others]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set st {}
            set b 0
            foreach q $others { dict set st $q [expr {($k >> ($n-1-$b)) & 1}]; incr b }
            if {$s ne "-"} { dict set st CLK $s }
            set y0 [lt_eval [dict get $row function] [dict merge $st [list $p 0]]]
            set y1 [lt_eval [dict get $row function] [dict merge $st [list $p 1]]]
            if {$y0 == $y1} continue
            lappend out [list $p [expr {$y1 ? "positive_unate" : "negative_unate"}] $st]
        }
    }
    return $out
}

# ---- Liberty reading -------------------------------------------------------
# dict {text units header} (header: attributes before the first cell)
proc lt_open {file} {
    set lib [batik::lib::open_lib $file]
    set t [dict get $lib text]
    set head [string range $t 0 [string first "cell (" $t]]
    set h {}
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;} $head] { dict set h $k [string trim $v] }
    dict set lib header $h
    return $lib
}
proc lt_cells {lib} {
    return [lmap {- c} [regexp -all -inline {cell \("batik__(\w+)"\)} [dict get $lib text]] {set c}]
}
proc lt_cell {lib cell} { return [batik::lib::cell $lib batik__$cell] }
# a table group ({group NAME {TEMPLATE} ITEMS}) as {index_1 index_2 values}
# (values: rows), as lib_interp takes it; indices from the group or else
# from its template in LIB
proc lt_tab {lib g} {
    set items [lindex $g 3]
    set r {}
    foreach k {index_1 index_2} {
        set v [lindex [batik::lib::find $items complex $k] 0 2 0]
        if {$v ne ""} {
            dict set r $k [split [string map {" " ""} $v] ,]
        } else {
            dict set r $k [dict get $lib templates [lindex $g 2 0] $k]
        }
    }
    dict set r values [lmap x [lindex [batik::lib::find $items complex values] 0 2] {split [string map {" " ""} $x] ,}]
    return $r
}
# output pin groups of a cell: list of {name items}
proc lt_outputs {items} {
    set r {}
    foreach g [batik::lib::find $items group pin] {
        if {[batik::lib::attr [lindex $g 3] direction] eq "output"} { lappend r [list [lindex $g 2 0] [lindex $g 3]] }
    }
    return $r
}
# timing (or GROUP) groups of an output pin: list of dicts {related sense when tables}
proc lt_timing {lib pitems {group timing}} {
    set r {}
    foreach tg [batik::lib::find $pitems group $group] {
        set b [lindex $tg 3]
        set t {}
        foreach n {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set g [lindex [batik::lib::find $b group $n] 0]
            if {$g ne ""} { dict set t $n [lt_tab $lib $g] }
        }
        lappend r [dict create related [batik::lib::attr $b related_pin] sense [batik::lib::attr $b timing_sense] \
            when [batik::lib::attr $b when] tables $t]
    }
    return $r
}
# ---- checks ------------------------------------------------------------------
# LEF SIZE of every MACRO batik__NAME: dict NAME -> {w h}
proc lt_lef_sizes {lef} {
    set r {}
    set cur ""
    foreach line [split [slurp $lef] \n] {
        if {[regexp {^MACRO batik__(\S+)} $line -> cur]} continue
        if {$cur ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} { dict set r $cur [list $w $h]; set cur "" }
    }
    return $r
}

# area = LEF width x height (the file writes 4 decimals) for every library cell
proc lt_check_area {lib lef cells} {
    set sz [lt_lef_sizes $lef]
    set f {}
    foreach c $cells {
        set it [lt_cell $lib $c]
        if {$it eq ""} { lappend f "$c: not in the Liberty"; continue }
        if {![dict exists $sz $c]} { lappend f "$c: no LEF SIZE"; continue }
        lassign [dict get $sz $c] w h
        set a [batik::lib::attr $it area]
        if {![string is double -strict $a] || abs($a - $w*$h) > 0.00005} { lappend f "$c: area $a, LEF $w x $h = [expr {$w*$h}]" }
    }
    return $f
}

# leakage: unit 1nW; every state at most LIMIT nW (1 uW) and not negative;
# DML states only with CLK at its static level; cell_leakage_power the mean
proc lt_check_leakage {lib table {limit 1000.0}} {
    set f {}
    if {[dict get $lib header leakage_power_unit] ne "1nW"} { lappend f "leakage_power_unit [dict get $lib header leakage_power_unit], not 1nW" }
    foreach c [dict keys $table] {
        set it [lt_cell $lib $c]
        set s [dict get $table $c static_clk]
        set vs {}
        foreach g [batik::lib::find $it group leakage_power] {
            set v [batik::lib::attr [lindex $g 3] value]; set w [batik::lib::attr [lindex $g 3] when]
            lappend vs $v
            if {$v > $limit} { lappend f "$c: leakage $v nW when $w, above $limit nW" }
            if {$v < 0} { lappend f "$c: leakage $v nW when $w is negative" }
            if {$s ne "-" && !([regexp {(^|&)(!?)CLK(&|$)} $w -> - neg] && ($neg eq "" ? 1 : 0) == $s)} {
                lappend f "$c: leakage state $w is not in static mode (CLK $s)"
            }
        }
        if {![llength $vs]} { lappend f "$c: no leakage_power"; continue }
        set mean [expr {[::tcl::mathop::+ {*}$vs]/[llength $vs]}]
        set cl [batik::lib::attr $it cell_leakage_power]
        if {abs($cl-$mean) > 1e-6 + 1e-6*$mean} { lappend f "$c: cell_leakage_power $cl, mean of states $mean" }
    }
    return $f
}

# slow-corner leakage at least the typical one, per cell
proc lt_check_ss_tt {tt ss cells} {
    set f {}
    foreach c $cells {
        set a [batik::lib::attr [lt_cell $tt $c] cell_leakage_power]
        set b [batik::lib::attr [lt_cell $ss $c] cell_leakage_power]
        if {!($b >= $a)} { lappend f "$c: ss cell_leakage_power $b below tt $a" }
    }
    return $f
}

# slew limits: every pin's max_transition is the header's
# default_max_transition; at the output's max_capacitance every transition
# table, at every input slew up to that limit, stays at or under it
proc lt_check_limits {lib cells} {
    set f {}
    set mt [dict get $lib header default_max_transition]
    foreach c $cells {
        set it [lt_cell $lib $c]
        foreach g [batik::lib::find $it group pin] {
            set p [lindex $g 2 0]
            set x [batik::lib::attr [lindex $g 3] max_transition]
            if {$x != $mt} { lappend f "$c $p: max_transition $x, header default_max_transition $mt" }
        }
        foreach o [lt_outputs $it] {
            lassign $o p pit
            set mc [batik::lib::attr $pit max_capacitance]
            if {![string is double -strict $mc] || $mc <= 0} { lappend f "$c $p: max_capacitance '$mc'"; continue }
            foreach a [lt_timing $lib $pit] {
                foreach n {rise_transition fall_transition} {
                    if {![dict exists $a tables $n]} continue
                    set tab [dict get $a tables $n]
                    set slews [lmap s [dict get $tab index_1] {expr {$s <= $mt ? $s : [continue]}}]
                    lappend slews $mt
                    foreach s $slews {
                        set v [lib_interp $tab $s $mc]
                        if {$v > $mt * (1 + 1e-6)} {
                            lappend f [format "%s %s: %s from %s at max_capacitance %s pF, slew %s ns: %.4f ns > max_transition %s" \
                                $c $p $n [dict get $a related] $mc $s $v $mt]
                            break
                        }
                    }
                }
            }
        }
    }
    return $f
}

# DML cells (static_clk 0/1) dont_use, the others not; every cell has a
# footprint, shared by the drives of one function
proc lt_check_attrs {lib table} {
    set f {}
    foreach c [dict keys $table] {
        set it [lt_cell $lib $c]
        set du [batik::lib::attr $it dont_use false]
        set dml [expr {[dict get $table $c static_clk] ne "-"}]
        if {$dml && $du ne "true"} { lappend f "$c: DML cell without dont_use" }
        if {!$dml && $du eq "true"} { lappend f "$c: static cell marked dont_use" }
        set fp [batik::lib::attr $it cell_footprint]
        set want batik__[regsub {_\d+$} $c {}]
        if {$fp ne $want} { lappend f "$c: cell_footprint '$fp', want '$want'" }
    }
    return $f
}

# Every sensitising state is covered: (a) a timing group of its pin and
# sense holds in it (no `when`, or a `when` true there), and an
# internal_power group of its pin does; (b) it was simulated (an arc of
# the char results dict with that pin, sense and side state); (c) each
# timing table of the group is at or above that state's simulated table
# at every entry (the worst over the states; 1e-7 = the file's rounding).
# RES: dict cell -> results dict (char/char.tcl), "" to skip (b) and (c).
proc lt_check_states {lib table res} {
    set f {}
    set map {cell_rise cell_rise cell_fall cell_fall rise_transition trans_rise fall_transition trans_fall}
    foreach c [dict keys $table] {
        set row [dict get $table $c]
        set it [lt_cell $lib $c]
        set o [lindex [lt_outputs $it] 0 1]
        set tg [lt_timing $lib $o]
        set pg [lt_timing $lib $o internal_power]
        foreach st [lt_states $row] {
            lassign $st p sense state
            set full [dict merge $state [list $p 0]]
            set g ""
            foreach a $tg {
                if {[dict get $a related] eq $p && [dict get $a sense] eq $sense && [lt_when [dict get $a when] $full]} { set g $a; break }
            }
            set what "$c $p $sense when [join [lmap {k v} $state {expr {$v ? $k : "!$k"}}] &]"
            if {$g eq ""} { lappend f "$what: no timing group"; continue }
            set pw 0
            foreach a $pg { if {[dict get $a related] eq $p && [lt_when [dict get $a when] $full]} { set pw 1 } }
            if {!$pw} { lappend f "$what: no internal_power group" }
            if {$res eq ""} continue
            set sim ""
            foreach a [dict get $res $c arcs] {
                if {[dict get $a kind] ne "data" || [dict get $a pin] ne $p || [dict get $a sense] ne $sense} continue
                set same 1
                dict for {k v} $state { if {![dict exists $a side $k] || [dict get $a side $k] != $v} { set same 0 } }
                if {$same} { set sim $a; break }
            }
            if {$sim eq ""} { lappend f "$what: not simulated"; continue }
            foreach {ln rn} $map {
                if {![dict exists $g tables $ln]} { lappend f "$what: no $ln"; continue }
                set lv [dict get $g tables $ln values]
                set sv [dict get $sim tables $rn]
                set bad ""
                foreach lr $lv sr $sv {
                    foreach l $lr s $sr { if {$l < $s - 1e-7} { set bad "$l < simulated $s"; break } }
                    if {$bad ne ""} break
                }
                if {$bad ne ""} { lappend f "$what: $ln below the state's simulation ($bad)" }
            }
        }
    }
    return $f
}
