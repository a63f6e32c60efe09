# char/cells.tcl -- what to characterise: cell table, functions, arcs,
# hd index tables. Sourced by char.tcl, liberty.tcl and the tests.
source [file join [file dirname [info script]] common.tcl]

# cells/hd_neighbours.tsv -> dict NAME -> {hd function static_clk output inputs hd_sites}
proc read_cell_table {{file ""}} {
    if {$file eq ""} { set file [file join $::ROOT cells hd_neighbours.tsv] }
    set r {}
    set cols {cell hd_cell function static_clk output inputs hd_sites}
    foreach line [split [slurp $file] \n] {
        if {[string trim $line] eq ""} continue
        set f [split [string trimleft $line "# "] \t]
        # (tests/cases/generality/cases.tsv names its first column case)
        if {[lindex $f 0] in {cell case}} { set cols [lreplace $f 0 0 cell]; continue }
        if {[string match "#*" $line]} continue
        set row {}
        foreach c $cols v $f { dict set row $c $v }
        dict set r [dict get $row cell] [dict create cell [dict get $row cell] hd [dict get $row hd_cell] \
            function [dict get $row function] static_clk [dict get $row static_clk] \
            output [dict get $row output] inputs [split [dict get $row inputs] ,] \
            hd_sites [expr {[dict exists $row hd_sites] ? [dict get $row hd_sites] : ""}]]
    }
    return $r
}

# The library cells: rows of the table with a schematic cells/NAME.spice (the
# Makefile's CELLS). Not the netlist directory's listing: a reused build/
# keeps netlists of cells since moved to cells/wip/.
proc library_cells {table} {
    return [lmap c [dict keys $table] {
        if {![file exists [file join $::ROOT cells $c.spice]]} continue
        set c
    }]
}

# Pin order of .subckt batik__NAME in NETLIST_DIR/NAME.spice
proc subckt_pins {cell} {
    set t [slurp [file join $::NETLIST_DIR $cell.spice]]
    # join continuation lines
    regsub -all {\n\+} $t { } t
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+batik__$cell\\s+(.*)$" $t -> pins]} {
        error "no .subckt batik__$cell in $::NETLIST_DIR/$cell.spice"
    }
    set out {}
    foreach p $pins { if {![string match *=* $p]} { lappend out $p } }
    return $out
}

proc device_count {cell} {
    set n 0
    foreach line [split [slurp [file join $::NETLIST_DIR $cell.spice]] \n] {
        if {[regexp -nocase {^\s*[xm]\S*\s.*sky130_fd_pr__} $line]} { incr n }
    }
    return [expr {max($n,1)}]
}

# Function as a Tcl expression over array ::fv (0/1 values).
proc fn_expr {fn} {
    regsub -all {\m([A-Za-z_]\w*)\M} $fn {$::fv(\1)} e
    return $e
}

# Full cell behaviour (static DC view) as a Tcl expr: for a DML cell, CLK at
# its static level gives the function, CLK at the other level the precharge
# value (Type-A: precharge high = static_clk 1; Type-B: pre-discharge low).
proc cell_expr {info} {
    set e [fn_expr [dict get $info function]]
    set s [dict get $info static_clk]
    if {$s eq "-"} { return "(($e)?1:0)" }
    return "((\$::fv(CLK)==$s) ? (($e)?1:0) : $s)"
}

proc eval_cell {expr assign} {
    array unset ::fv
    array set ::fv $assign
    return [expr $expr]
}

# All assignments of a list of pins (list of flat {pin val ...} lists).
proc assignments {pins} {
    set r [list {}]
    foreach p $pins {
        set n {}
        foreach a $r { lappend n [concat $a [list $p 0]] [concat $a [list $p 1]] }
        set r $n
    }
    return $r
}

# DML dynamic mode (shared with char/dml.tcl). Vectors are strings of 0/1
# over the data inputs (CLK excluded) in table order.
proc fval {info vec} {
    set e [fn_expr [dict get $info function]]
    set a {}
    foreach p [dict get $info inputs] b [split $vec ""] { if {$p ne "CLK"} { lappend a $p $b } }
    return [eval_cell "(($e)?1:0)" $a]
}
# Input state during precharge in dynamic mode: what a DML driver of the
# other type shows in its precharge phase (Type-A cell: inputs low, Type-B:
# inputs high), if that leaves the output at its precharge value; otherwise
# the first vector that does (DML xor2 with single-rail inputs).
proc prech_state {info} {
    set pv [expr {[dict get $info static_clk] ? 1 : 0}]
    set n [llength [data_inputs $info]]
    set cand [string repeat [expr {$pv ? 0 : 1}] $n]
    if {[fval $info $cand] == $pv} { return $cand }
    foreach v [vectors $info] { if {[fval $info $v] == $pv} { return $v } }
}
proc data_inputs {info} { return [lsearch -all -inline -not -exact [dict get $info inputs] CLK] }
proc vectors {info} { return [lmap a [assignments [data_inputs $info]] {join [lmap {p v} $a {set v}] ""}] }

# Liberty condition of one input state {pin val ...}: "A&!B".
proc state_when {side} {
    return [join [lmap {k v} $side {expr {$v ? $k : "!$k"}}] &]
}

# Arcs of a cell: list of dicts {pin v0 side sense kind when}, one per
# sensitising state: every assignment of the other inputs under which the
# pin switches the output is simulated (an arc per state), so that the
# Liberty can hold the worst of them (timing_groups below).
#  pin   switching input; v0 its initial value (it toggles v0 -> !v0 -> v0)
#  side  {pin val ...} for the other inputs (CLK at static level for data pins)
#  sense positive_unate / negative_unate
#  when  the state as a Liberty condition (the side inputs)
# DML CLK: one arc, v0 = static level; side = the evaluating state (output
# at the non-precharge value) nearest to pre = prech_state, the inputs'
# state during precharge. The bench moves the inputs side -> pre -> side
# with CLK: in an unheaded/unfooted cell, inputs held at side would fight
# the precharge device and the output would stop part-way.
proc cell_arcs {cell info} {
    set e [cell_expr $info]
    set ins [dict get $info inputs]
    set s [dict get $info static_clk]
    set arcs {}
    foreach p $ins {
        set others [lsearch -all -inline -exact -not $ins $p]
        set cands {}
        foreach a [assignments $others] {
            if {$s ne "-" && $p ne "CLK" && [dict get $a CLK] != $s} continue
            set y0 [eval_cell $e [concat $a [list $p 0]]]
            set y1 [eval_cell $e [concat $a [list $p 1]]]
            if {$y0 == $y1} continue
            lappend cands [list $a [expr {$y1 ? "positive_unate" : "negative_unate"}]]
        }
        if {$p eq "CLK" && $s ne "-"} {
            # the evaluating state nearest (Hamming) to the precharge state
            # of a DML driver; the bench moves the data inputs between the
            # two with CLK, as in a DML chain (char/dml.tcl's dynamic mode)
            set pre {}
            foreach q [data_inputs $info] b [split [prech_state $info] ""] { lappend pre $q $b }
            set best ""; set bd 99
            foreach c $cands {
                set d 0
                foreach {k v} [lindex $c 0] { if {[dict get $pre $k] != $v} { incr d } }
                if {$d < $bd} { set bd $d; set best $c }
            }
            if {$best ne ""} {
                lassign $best a sense
                lappend arcs [dict create pin $p v0 $s side $a pre $pre sense $sense kind clk when [state_when $a]]
            }
            continue
        }
        foreach c $cands {
            lassign $c a sense
            lappend arcs [dict create pin $p v0 0 side $a sense $sense kind data when [state_when $a]]
        }
    }
    return $arcs
}

# Liberty timing groups of a cell's per-state arcs: one group per (pin,
# sense, kind) whose every table entry is the worst over its states (as hd
# writes its XOR cells: one unconditional arc per pin and sense), so that a
# timer never sees a state faster than the real worst. Static cells: no
# `when`. DML cells: `when` = the group's states (CLK at its static level
# for data arcs), OR-ed when there are several.
# Returns a list of dicts {pin sense kind when members} (members: indices
# into ARCS, in arc order).
proc timing_groups {arcs static_clk} {
    set keys {}
    set i 0
    foreach a $arcs {
        dict lappend keys [list [dict get $a pin] [dict get $a sense] [dict get $a kind]] $i
        incr i
    }
    set out {}
    dict for {k m} $keys {
        lassign $k pin sense kind
        set w [expr {$static_clk eq "-" ? "" : [when_or [lmap j $m {dict get [lindex $arcs $j] when}]]}]
        lappend out [dict create pin $pin sense $sense kind $kind when $w members $m]
    }
    return $out
}

# internal_power groups: static cells one per pin, unconditional, the mean
# over all of the pin's sensitising states of both senses (one group a pin,
# as hd writes its XOR cells); DML cells as their timing groups, each under
# its `when`.
proc power_groups {arcs static_clk} {
    if {$static_clk ne "-"} { return [timing_groups $arcs $static_clk] }
    set keys {}
    set i 0
    foreach a $arcs { dict lappend keys [dict get $a pin] $i; incr i }
    set out {}
    dict for {pin m} $keys { lappend out [dict create pin $pin sense "" kind data when "" members $m] }
    return $out
}

proc when_or {states} {
    if {[llength $states] == 1} { return [lindex $states 0] }
    return [join [lmap w $states {string cat ( $w )}] |]
}

# hd Liberty index tables: dict hdcell -> {index_1 index_2 row0} of the
# first delay table, row0 = its values at the smallest slew (cached per
# library file).
proc hd_lib_file {corner} {
    return [file join $::PDK_ROOT sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}
proc hd_indices {corner} {
    if {[info exists ::HDIDX($corner)]} { return $::HDIDX($corner) }
    set r {}
    set cur ""; set want 0; set i1 ""
    set fh [open [hd_lib_file $corner]]
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*cell \("sky130_fd_sc_hd__(\w+)"\)} $line -> cur]} { set want 0; continue }
        if {$cur eq "" || [dict exists $r $cur]} continue
        if {[regexp {^\s*cell_(rise|fall) \(} $line]} { set want 1; set i1 ""; continue }
        if {$want && [regexp {index_1\("([^"]*)"\)} $line -> v]} { set i1 [split [string map {" " ""} $v] ,] }
        if {$want && [regexp {index_2\("([^"]*)"\)} $line -> v]} { set i2 [split [string map {" " ""} $v] ,] }
        if {$want && [regexp {values\("([^"]*)"} $line -> v]} {
            dict set r $cur [list $i1 $i2 [split [string map {" " ""} $v] ,]]
            set want 0
        }
    }
    close $fh
    set ::HDIDX($corner) $r
    return $r
}

# Index tables for a batik cell: its hd neighbour's (the last cell of an
# "a+b+c" neighbour, the output stage). N = 7 (hd's) or 5 (a subset that
# keeps both ends: positions 0 1 3 5 6).
proc cell_indices {info corner {n 7}} {
    # override for re-checks: ::IDX_OVERRIDE(<cell>,<corner>) = {index_1 index_2}
    if {[dict exists $info cell] && [info exists ::IDX_OVERRIDE([dict get $info cell],$corner)]} {
        return $::IDX_OVERRIDE([dict get $info cell],$corner)
    }
    lassign [hd_table $info $corner] i1 i2
    if {$n == 5 && [llength $i1] == 7} {
        set pick {0 1 3 5 6}
        set a {}; set b {}
        foreach k $pick { lappend a [lindex $i1 $k]; lappend b [lindex $i2 $k] }
        set i1 $a; set i2 $b
    }
    return [list $i1 $i2]
}

# {index_1 index_2 row0} of a batik cell's hd neighbour (the last cell of
# an "a+b+c" neighbour, the output stage) at CORNER.
proc hd_table {info corner} {
    set hd [lindex [split [dict get $info hd] +] end]
    set idx [hd_indices $corner]
    if {![dict exists $idx $hd]} { error "hd cell $hd has no delay table in [hd_lib_file $corner]" }
    return [dict get $idx $hd]
}

# How much slower CORNER is than REF in the hd library: the largest ratio,
# over the hd neighbours of the library cells, of the intrinsic delay
# (smallest slew and load) or of the delay per load (smallest slew); never
# below 1. One figure for all cells: a neighbour's own ratio understates
# the slowdown of DML's minimum-size complementary networks (dmlnor2a_1 at
# ss_n40C_1v28: with its nor2_1 neighbour's ratio, its pull-up edges went unmeasured).
proc hd_slowdown {table corner ref} {
    if {$corner eq $ref} { return 1.0 }
    if {[info exists ::SLOWDOWN($corner,$ref)]} { return $::SLOWDOWN($corner,$ref) }
    set f 1.0
    foreach cell [library_cells $table] {
        set d0 {}; set k {}
        foreach c [list $corner $ref] {
            lassign [hd_table [dict get $table $cell] $c] - i2 row
            lappend d0 [lindex $row 0]
            lappend k [expr {([lindex $row end]-[lindex $row 0])/([lindex $i2 end]-[lindex $i2 0])}]
        }
        set f [expr {max($f, [lindex $d0 0]/[lindex $d0 1], [lindex $k 0]/[lindex $k 1])}]
    }
    return [set ::SLOWDOWN($corner,$ref) $f]
}

# Threshold percentages stated in the hd Liberty header.
proc hd_thresholds {corner} {
    set r {}
    set fh [open [hd_lib_file $corner]]
    set n 0
    while {[gets $fh line] >= 0 && [incr n] < 400} {
        if {[regexp {^\s*((?:input|output)_threshold_pct_(?:rise|fall)|slew_(?:lower|upper)_threshold_pct_(?:rise|fall)|slew_derate_from_library)\s*:\s*([0-9.]+)} $line -> k v]} {
            dict set r $k [expr {double($v)}]
        }
    }
    close $fh
    return $r
}
