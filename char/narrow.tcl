# char/narrow.tcl DIR RUN -- reports/narrow.md to stdout: dmlnand2b_1 on
# 0.36 um nFETs (DIR/w036) beside its 0.42 um version (DIR/w042), from what
# char/narrow.sh ran: each version's char/char.tcl results (DIR/V/char/results/
# CORNER/dmlnand2b_1.dict) and char/dml.tcl table (DIR/V/dml.tsv), and its
# route.txt (width). RUN names the run (command, commit) in the report.
# A missing file or figure is an error (exit 1): no row is left blank.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT spec batik.tcl]
lassign $argv DIR RUN
proc slurp {f} {
    if {![file exists $f]} { puts stderr "narrow.tcl: no $f"; exit 1 }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
set V {w036 w042}
set cell dmlnand2b_1
proc f3 {x} { format %.3f $x }
# worst (largest) of a 7x7 table over every point, and at its middle point
proc tmax {t} { set m -inf; foreach r $t { foreach x $r { if {$x ne "NaN"} { set m [expr {max($m,$x)}] } } }; return $m }
proc tmid {t} { set r [lindex $t [expr {[llength $t]/2}]]; return [lindex $r [expr {[llength $r]/2}]] }
set rows {}
proc row {name args} { lappend ::rows [list $name {*}$args] }

# width and devices
foreach v $V {
    set rt [slurp [file join $DIR $v cell batik__$cell.route.txt]]
    if {![regexp -line {^sites (\d+)$} $rt -> s($v)]} { puts stderr "narrow.tcl: $v route.txt has no sites line"; exit 1 }
    regexp -line {^met1 (\S+)$} $rt -> m1($v)
}
row "width (sites)" $s(w036) $s(w042)
row "met1 nets inside" $m1(w036) $m1(w042)
foreach c [spec ci_corners] {
    foreach v $V {
        set d [slurp [file join $DIR $v char results $c $cell.dict]]
        set D($v) $d
    }
    foreach p {A B CLK} {
        set vals {}
        foreach v $V {
            set pc [dict get $D($v) pincap $p]
            set xs [concat {*}$pc]
            lappend vals [format %.2f [expr {([tcl::mathop::+ {*}$xs] / [llength $xs]) * 1000}]]
        }
        row "$c pin $p capacitance (fF, mean of rise and fall)" {*}$vals
    }
    # data arcs (A, B) in static mode: worst delay anywhere in the table and at its middle
    foreach k {cell_rise cell_fall} {
        foreach what {max mid} {
            set vals {}
            foreach v $V {
                set m -inf
                foreach a [dict get $D($v) arcs] {
                    if {[dict get $a kind] ne "data"} continue
                    set t [dict get $a tables $k]
                    set x [expr {$what eq "max" ? [tmax $t] : [tmid $t]}]
                    if {![string is double -strict $x] || $x eq "NaN"} { puts stderr "narrow.tcl: $v $c $k not measured"; exit 1 }
                    set m [expr {max($m, $x)}]
                }
                lappend vals [format %.1f [expr {$m * 1000}]]
            }
            row "$c static $k, worst data arc (ps, [expr {$what eq "max" ? "whole table" : "table middle"}])" {*}$vals
        }
    }
    # leakage in static mode (CLK at its static level), mean over the states
    set vals {}
    foreach v $V {
        set sum 0; set n 0
        foreach {st x} [concat {*}[dict get $D($v) leakage]] {
            if {[dict get $st CLK] != [dict get $D($v) static_clk]} continue
            set sum [expr {$sum + $x}]; incr n
        }
        if {!$n} { puts stderr "narrow.tcl: $v $c no static leakage state"; exit 1 }
        lappend vals [format %.4f [expr {$sum / $n}]]
    }
    row "$c leakage, static mode (nW, mean of the input states)" {*}$vals
}
# char/dml.tcl: margin, retention, dynamic and static delay and energy
foreach v $V {
    set cols {}
    foreach line [split [slurp [file join $DIR $v dml.tsv]] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        set f [split $line \t]
        if {![llength $cols]} { set cols $f; continue }
        set r {}
        foreach k $cols x $f { dict set r $k $x }
        if {[dict get $r cell] ne $cell} continue
        dict set DML($v) [dict get $r corner] $r
    }
    if {![info exists DML($v)]} { puts stderr "narrow.tcl: $v dml.tsv has no $cell row"; exit 1 }
}
foreach c [dict keys $DML(w036)] {
    foreach {k what} {precharge_margin_ps "shortest precharge pulse (ps)" dyn_delay_ps "dynamic delay (ps)"
                      dyn_energy_fj "dynamic energy per cycle (fJ)" static_delay_ps "static delay (ps)"
                      static_energy_fj "static energy per operation (fJ)" retention_worst_v "retention, worst output (V)"
                      retention_ok "retention within the spec's swing"} {
        set vals {}
        foreach v $V {
            if {![dict exists $DML($v) $c]} { puts stderr "narrow.tcl: $v dml.tsv has no $c row"; exit 1 }
            lappend vals [dict get $DML($v) $c $k]
        }
        if {[lsort -unique $vals] eq "-"} continue
        row "$c $what (char/dml.tcl)" {*}$vals
    }
}

puts "# dmlnand2b_1: 0.36 um nFETs against its 0.42 um version\n"
puts "Run: $RUN (char/narrow.sh). Both versions are built by bin/batik, extracted with R and C"
puts "(batik/pex.tcl) and simulated by the same benches: char/char.tcl (the Liberty tables,"
puts "[join [spec ci_corners] { and }]) and char/dml.tcl (reports/dml.tsv's benches). The 0.36 um"
puts "version is the library cell (cells/dmlnand2b_1.spice: its series nFETs, the complementary"
puts "network of a Type-B gate, and its pre-discharge nFET at 0.36 um, simulated as the kit's"
puts "special_nfet_01v8); the 0.42 um one is tests/cases/narrow/dmlnand2b_1_w042.spice.\n"
puts "| figure | 0.36 um | 0.42 um | 0.36 / 0.42 |"
puts "|---|---|---|---|"
foreach r $rows {
    lassign $r name a b
    set q -
    if {[string is double -strict $a] && [string is double -strict $b] && $b != 0} { set q [format %.3f [expr {double($a)/$b}]] }
    puts "| $name | $a | $b | $q |"
}
