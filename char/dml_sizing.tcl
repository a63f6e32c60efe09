#!/usr/bin/env tclsh
# char/dml_sizing.tcl -- the sizing study of the DML topologies in SKY130
# (make dml-sizing; char/dml_sizing.sh runs the points).
#
#   tclsh char/dml_sizing.tcl plan DIR            write DIR/points.tsv and one
#                                                 schematic per point
#   tclsh char/dml_sizing.tcl report DIR RUN      reports/dml_sizing.tsv to stdout
#   tclsh char/dml_sizing.tcl check FILE          each library DML cell's widths
#                                                 against the point FILE chose
#
# The documents' method ("Dual Mode Logic - High speed and energy efficient
# address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic for
# Ultra Low Power Applications", section "DML structure and principle of
# operation") is a principle: the complementary network and the precharge
# device minimum, the evaluating network sized for speed, in the process at
# hand. A point of the study: the drive-1 schematic of a topology with every
# device of the output stage (the devices channel-connected to the output)
# rewritten -- those of the evaluating type (nFETs in Type-A, pFETs in Type-B,
# the footer or header among them) at the point's width W, the others (the
# complementary network and the precharge device) at the template's row
# minimum (nFET 0.36, pFET 0.42); devices outside the stage (the XOR's NOR2
# stage) as the schematic has them. Widths above the row's height fold
# (batik/fold.tcl). Each point is built, extracted with R and C and
# simulated by char/dml.tcl as each library cell of the topology (drive 1
# and drive 2: each beside its own hd neighbour).
#
# The choice, per topology and drive (column chosen): among the points built
# whose precharge margin and retention pass at every corner char/dml.tcl
# judges, within the width goal (hd neighbour + WIDTH_EXTRA sites): the
# narrowest W whose dynamic delay is at most DYN_GOAL x the hd neighbour's
# worst arc (the least energy that meets the speed goal); if none meets it,
# the fastest within the width goal (the speed goal is then missed, and the
# report says so); if no point is within the width goal, the fastest of the
# narrowest. The goals are issue 31's (spec/batik.tcl dml_goals).
source [file join [file dirname [file normalize [info script]]] cells.tcl]   ;# ::ROOT, slurp, spit, read_cell_table, read_tsv
source [file join $ROOT spec batik.tcl]
namespace eval batik {}
source [file join $ROOT batik template.tcl]
source [file join $ROOT scripts hd_sites.tcl]

# topology -> base schematic (drive 1), the library cells it is judged as,
# and the evaluating widths swept (um; on the fold grid: a folded width
# splits into fingers of at least the row minimum)
set TOPO {
    nand2b  {base dmlnand2b_1  cells {dmlnand2b_1 dmlnand2b_2}   widths {0.60 0.80 1.00 1.40 2.00 2.70 3.00 4.00}}
    nand2bh {base dmlnand2bh_1 cells {dmlnand2bh_1 dmlnand2bh_2} widths {0.80 1.00 1.40 2.00 3.00 4.00}}
    nor2a   {base dmlnor2a_1   cells {dmlnor2a_1 dmlnor2a_2}     widths {0.36 0.42 0.50 0.65 0.84 1.00 1.30}}
    nor2af  {base dmlnor2af_1  cells {dmlnor2af_1 dmlnor2af_2}   widths {0.42 0.50 0.65 0.84 1.00 1.30 1.95}}
    xor2a   {base dmlxor2a_1   cells {dmlxor2a_1}                widths {0.36 0.42 0.50 0.65 0.84 1.30}}
    xor2b   {base dmlxor2b_1   cells {dmlxor2b_1}                widths {0.60 0.80 1.00 1.40 2.00 3.00}}
}

proc die {msg} { puts stderr "dml_sizing: $msg"; exit 1 }

# the cell table's entry (cells/hd_neighbours.tsv, char/cells.tcl) of CELL
proc cell_info {cell} {
    if {![info exists ::TABLE]} { set ::TABLE [read_cell_table] }
    if {![dict exists $::TABLE $cell]} { die "cells/hd_neighbours.tsv has no row $cell" }
    return [dict get $::TABLE $cell]
}

# hd sites of a kit cell (scripts/hd_sites.tcl: the kit LEF's SIZE)
proc hd_sites_of {hd} {
    if {![info exists ::HDSITES]} { set ::HDSITES [hd_sites] }
    if {![dict exists $::HDSITES sky130_fd_sc_hd__$hd]} { die "no hd $hd in the kit LEF" }
    return [dict get $::HDSITES sky130_fd_sc_hd__$hd]
}

# devices of a schematic: list of dicts {line name d g s b model w}
proc devices {text} {
    set out {}
    set i 0
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*x(\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s.*\mW=([0-9.]+)} $l -> n d g s b m w]} {
            lappend out [dict create line $i name $n d $d g $g s $s b $b model $m w $w]
        }
        incr i
    }
    return $out
}
proc is_rail {n} { expr {[string toupper $n] in {VPWR VGND VPB VNB}} }

# the output stage: the devices channel-connected to OUT (through drains and
# sources, stopping at the rails)
proc stage {devs out} {
    set seen [dict create $out 1]; set todo [list $out]; set in {}
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach d $devs {
            foreach {a b} [list [dict get $d d] [dict get $d s] [dict get $d s] [dict get $d d]] {
                if {$a ne $n} continue
                dict set in [dict get $d name] 1
                if {![is_rail $b] && ![dict exists $seen $b]} { dict set seen $b 1; lappend todo $b }
            }
        }
    }
    return [dict keys $in]
}

# the point schematic: BASE's text with the stage's widths rewritten
proc point_text {base w} {
    set text [slurp [file join $::ROOT cells $base.spice]]
    set row [cell_info $base]
    set ev [expr {[dict get $row static_clk] ? "nfet" : "pfet"}]
    set devs [devices $text]
    set st [stage $devs [dict get $row output]]
    set lines [split $text \n]
    set what {}
    foreach d $devs {
        if {[dict get $d name] ni $st} continue
        set kind [expr {[string match *nfet* [dict get $d model]] ? "nfet" : "pfet"}]
        set nw [expr {$kind eq $ev ? $w : [batik::t rows [string index $kind 0] wmin]}]
        set l [lindex $lines [dict get $d line]]
        regsub -nocase {\mW=[0-9.]+} $l "W=[format %.2f $nw]" l
        lset lines [dict get $d line] $l
        lappend what "X[dict get $d name] [format %.2f $nw]"
    }
    set head "* sizing point of char/dml_sizing.tcl (generated): $base with the output stage's\n* [expr {$ev eq "nfet" ? "nFETs" : "pFETs"}] (evaluating) at W=[format %.2f $w], the other stage devices at the row minimum:\n* [join $what {, }]\n"
    return $head[join $lines \n]
}

proc plan {dir} {
    file mkdir $dir
    set rows [list [join {topology point cells schematic} \t]]
    foreach {t spec} $::TOPO {
        foreach w [dict get $spec widths] {
            set p $t/w[format %.2f $w]
            spit [file join $dir $p [dict get $spec base].spice] [point_text [dict get $spec base] $w]
            lappend rows [join [list $t $p [join [dict get $spec cells] ,] $p/[dict get $spec base].spice] \t]
        }
    }
    spit [file join $dir points.tsv] [join $rows \n]\n
}

# char/dml.tcl's table (FILE) -> dict {cell corner} -> dict column -> value
proc read_dml {file} {
    set r {}
    foreach row [read_tsv $file] { dict set r [list [dict get $row cell] [dict get $row corner]] $row }
    return $r
}
proc num {x} { string is double -strict $x }
proc ratio {a b} { expr {[num $a] && [num $b] && $b > 0 ? [format %.2f [expr {$a / $b}]] : "-"} }

# the choice among the rows of one (topology, cell): see the file's head.
# ROWS: list of dicts with keys w sites budget ok dyn hd; returns the index
# chosen, or -1 when no point ran.
proc choose {rows goal} {
    set ok {}
    set i 0
    foreach r $rows { if {[dict get $r ok]} { lappend ok $i }; incr i }
    if {![llength $ok]} { return -1 }
    set fit {}
    foreach i $ok { if {[dict get [lindex $rows $i] sites] <= [dict get [lindex $rows $i] budget]} { lappend fit $i } }
    if {[llength $fit]} {
        set meet {}
        foreach i $fit { set r [lindex $rows $i]; if {[dict get $r dyn] <= $goal * [dict get $r hd]} { lappend meet $i } }
        if {[llength $meet]} {
            # the narrowest that meets the speed goal
            set best [lindex $meet 0]
            foreach i $meet { if {[dict get [lindex $rows $i] w] < [dict get [lindex $rows $best] w]} { set best $i } }
            return $best
        }
        set pool $fit
    } else {
        set least [tcl::mathfunc::min {*}[lmap i $ok { dict get [lindex $rows $i] sites }]]
        set pool {}
        foreach i $ok { if {[dict get [lindex $rows $i] sites] == $least} { lappend pool $i } }
    }
    # the fastest of the pool
    set best [lindex $pool 0]
    foreach i $pool { if {[dict get [lindex $rows $i] dyn] < [dict get [lindex $rows $best] dyn]} { set best $i } }
    return $best
}

proc report {dir run} {
    set goal [spec dml_goals dyn_ratio]
    set extra [spec dml_goals width_extra]
    set corners {tt_025C_1v80 ss_100C_1v60 ss_100C_1v40}
    set hdr {topology cell type eval_w_um fingers sites hd_cell hd_sites width_goal
        dyn_delay_ps hd_worst_ps dyn_x_hd_worst hd_same_edge_ps dyn_x_hd_same_edge
        static_delay_ps static_x_hd cin_ff hd_cin_ff dyn_energy_fj hd_energy_fj dyn_energy_x_hd
        margin_tt_ps margin_ss_1v60_ps margin_ss_1v40_ps retention_ok glitch_mv verdict chosen}
    set out {}
    set groups {}
    foreach pt [read_tsv [file join $dir points.tsv]] {
        lassign [lmap k {topology point cells} {dict get $pt $k}] t p cells
        set pd [file join $dir $p]
        set w [string range [file tail $p] 1 end]
        set st [expr {[file exists $pd/status] ? [string trim [slurp $pd/status]] : "not run"}]
        set sites -
        set rt [file join $pd cell batik__[dict get $::TOPO $t base].route.txt]
        if {[file exists $rt]} { regexp -line {^sites (\d+)$} [slurp $rt] -> sites }
        # fingers of one evaluating device, from the fold stage's rule
        set ev [expr {[dict get [cell_info [dict get $::TOPO $t base]] static_clk] ? "n" : "p"}]
        set fingers [expr {int(ceil($w / [batik::t rows $ev hmax] - 1e-9))}]
        set D [expr {[file exists $pd/dml.tsv] ? [read_dml $pd/dml.tsv] : {}}]
        foreach c [split $cells ,] {
            set hd [dict get [cell_info $c] hd]
            set hs [hd_sites_of $hd]
            set budget [expr {$hs + $extra}]
            array unset G
            foreach k $corners { set G($k) [expr {[dict exists $D [list $c $k]] ? [dict get $D [list $c $k]] : {}}] }
            set get {apply {{r k} {expr {[dict exists $r $k] ? [dict get $r $k] : "-"}}}}
            set tt $G(tt_025C_1v80)
            set m [lmap k $corners {{*}$get $G($k) precharge_margin_ps}]
            set ret [lmap k {ss_100C_1v60 ss_100C_1v40} {{*}$get $G($k) retention_ok}]
            set pass [expr {$st eq "ok" && [llength [lsearch -all -not -regexp $m {^[0-9.]+$}]] == 0 && [lsearch -all -not -exact $ret yes] eq ""}]
            set dyn [{*}$get $tt dyn_delay_ps]; set hdd [{*}$get $tt hd_delay_ps]
            set sd [{*}$get $tt static_delay_ps]
            set why {}
            if {$st ne "ok"} { lappend why "build: $st" } elseif {!$pass} { lappend why "margin or retention fails" }
            if {[num $sites] && $sites > $budget} { lappend why "width" }
            if {!([num $dyn] && [num $hdd] && $dyn <= $goal * $hdd)} { lappend why "dynamic delay" }
            if {!([num $sd] && [num $hdd] && $sd <= [spec dml_goals static_ratio] * $hdd)} { lappend why "static delay" }
            set row [list $t $c [expr {$ev eq "n" ? "A" : "B"}] $w $fingers $sites $hd $hs $budget \
                $dyn $hdd [ratio $dyn $hdd] [{*}$get $tt hd_delay_eval_ps] [ratio $dyn [{*}$get $tt hd_delay_eval_ps]] \
                $sd [ratio $sd $hdd] [{*}$get $tt static_cin_ff] [{*}$get $tt hd_cin_ff] \
                [{*}$get $tt dyn_energy_fj] [{*}$get $tt hd_energy_fj] [ratio [{*}$get $tt dyn_energy_fj] [{*}$get $tt hd_energy_fj]] \
                {*}$m [expr {$st eq "ok" ? [join $ret /] : "-"}] [{*}$get $tt dyn_glitch_mv] \
                [expr {[llength $why] ? "misses: [join $why {, }]" : "meets every goal"}]]
            dict lappend groups [list $t $c] [llength $out]
            lappend out $row
            set key($t,$c,[llength $out]) [dict create w $w sites [expr {[num $sites] ? $sites : 999}] budget $budget ok $pass \
                dyn [expr {[num $dyn] ? $dyn : 1e9}] hd [expr {[num $hdd] ? $hdd : 0}]]
        }
    }
    set chosen {}
    dict for {k idx} $groups {
        lassign $k t c
        set rs [lmap i $idx { set key($t,$c,[expr {$i+1}]) }]
        set j [choose $rs $goal]
        if {$j >= 0} { dict set chosen [lindex $idx $j] 1 }
    }
    puts "# reports/dml_sizing.tsv -- the DML sizing study in SKY130, written by $run"
    puts "# Each point: the topology's drive-1 schematic with its output stage's evaluating devices (nFETs in Type-A, pFETs in Type-B, footer/header included) at eval_w_um and the other stage devices (complementary network, precharge device) at the row minimum (nFET [batik::t rows n wmin], pFET [batik::t rows p wmin] um); built by bin/batik build, extracted with R and C (batik/pex.tcl), simulated by char/dml.tcl as each cell of the topology beside that cell's hd neighbour (reports/dml.tsv's method: tt_025C_1v80, 4 x hd inv_1 A-pin load, 20 ps ramps, 2 ns period)."
    puts "# dyn_x_hd_worst: dynamic evaluation delay / the hd neighbour's worst arc; dyn_x_hd_same_edge: / the hd neighbour's worst delay on the edge the DML cell evaluates (Type-A falling, Type-B rising); static_x_hd: static-mode worst / hd worst. fingers: per evaluating device (batik/fold.tcl: ceil(W / row height)). retention_ok: ss_100C_1v60/ss_100C_1v40."
    puts "# goals (spec/batik.tcl dml_goals, issue 31): width <= hd + $extra sites, dynamic <= $goal x hd worst, static <= [spec dml_goals static_ratio] x hd worst. chosen: per topology and cell, among points built whose margin and retention pass at every corner and within the width goal, the narrowest W meeting the dynamic goal, else the fastest within the width goal (else the fastest of the narrowest)."
    puts [join $hdr \t]
    set i 0
    foreach r $out {
        puts [join [concat $r [expr {[dict exists $chosen $i] ? "yes" : "-"}]] \t]
        incr i
    }
}

# check FILE: each library cell's schematic has, in its output stage, the
# widths of the point FILE chose for it; prints ok/FAIL lines (tests)
proc check {file} {
    set bad 0; set n 0
    foreach r [read_tsv $file] {
        if {[dict get $r chosen] ne "yes"} continue
        incr n
        set c [dict get $r cell]
        incr nch($c)
        set want [point_text [dict get $::TOPO [dict get $r topology] base] [dict get $r eval_w_um]]
        set have [slurp [file join $::ROOT cells $c.spice]]
        set wd [lmap d [devices $want] { list [dict get $d name] [format %.2f [dict get $d w]] }]
        set hv [lmap d [devices $have] { list [dict get $d name] [format %.2f [dict get $d w]] }]
        if {$wd eq $hv} { puts "ok $c: the schematic's widths are the chosen point (W=[dict get $r eval_w_um])"
        } else { puts "FAIL $c: schematic widths $hv, the chosen point W=[dict get $r eval_w_um] has $wd"; incr bad }
    }
    if {!$n} { puts "FAIL $file: no chosen point"; incr bad }
    # every DML cell of the library: exactly one chosen point
    foreach f [lsort [glob -nocomplain -directory [file join $::ROOT cells] dml*.spice]] {
        set c [file rootname [file tail $f]]
        set k [expr {[info exists nch($c)] ? $nch($c) : 0}]
        if {$k != 1} { puts "FAIL $c: $k chosen points in $file (one expected)"; incr bad }
    }
    return $bad
}

if {![info exists argv0] || [file tail $argv0] ne "dml_sizing.tcl"} return
lassign $argv cmd a b
switch -- $cmd {
    plan   { plan $a }
    report { report $a $b }
    check  { exit [expr {[check $a] ? 1 : 0}] }
    default { die "usage: dml_sizing.tcl plan DIR | report DIR RUN | check FILE" }
}
