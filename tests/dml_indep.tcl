# tests/dml_indep.tcl DML.tsv BATIK.lib ?TOL? -- the figures of char/dml.tcl's
# table (reports/dml.tsv) against simulations made without it, at the first
# CI corner (tt): every ratio within [1/(1+TOL), 1+TOL] (default 0.30), so
# that a factor of 2, a swapped edge or a min for a max fails:
#  - hd_delay_ps (the hd neighbour's worst arc in char/dml.tcl's bench)
#    against the kit's own Liberty: the worst cell_rise/cell_fall of the hd
#    cell's data arcs at the bench's slew and load;
#  - hd_delay_eval_ps against the kit Liberty's table of the edge the DML
#    cell evaluates (Type-A cell_fall, Type-B cell_rise);
#  - hd_cin_ff against the kit Liberty's largest data-pin capacitance;
#  - static_delay_ps against batik's Liberty (char/char.tcl, its own
#    benches): the worst cell_rise/cell_fall of the cell's data arcs;
#  - dyn_delay_ps against batik's Liberty CLK arc, the evaluating edge's
#    table (char/char.tcl moves the data inputs with CLK, as dml.tcl does);
#  - static_cin_ff against batik's Liberty's largest data-pin capacitance.
# The bench's slew: dml.tcl's 0-100 % ramp as a 20-80 % transition (both
# Liberty files measure slew 20-80 %). Prints ok/FAIL lines; exit 1 on any
# FAIL or on a missing figure, cell or table.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT char cells.tcl]
source [file join $ROOT char libparse.tcl]
set ::BATIK_VERILOG_NOMAIN 1
source [file join $ROOT char verilog.tcl]   ;# batik::lib, the Liberty reader
lassign $argv dmlf blib tol
if {$tol eq ""} { set tol 0.30 }
set ::bad 0
proc fail {m} { puts "FAIL $m"; incr ::bad }
proc slurpx {f} { if {![file exists $f]} { puts "FAIL no $f"; exit 1 }; return [slurp $f] }

# the bench: 0-100 % ramp TR (char/dml.tcl's ::DML(tr)), as 20-80 %
set t [slurpx [file join $ROOT char dml.tcl]]
if {![regexp -line {^set ::DML\(tr\)\s+([0-9.eE+-]+)} $t -> tr]} { puts "FAIL char/dml.tcl: no ::DML(tr)"; exit 1 }
set slew [expr {0.6 * $tr * 1e9}]

# largest capacitance of PINS of CELL in Liberty LIB (batik::lib, pF)
proc pincap {lib cell pins} {
    set it [batik::lib::cell $lib $cell]
    set m ""
    foreach p $pins {
        set c [batik::lib::attr [batik::lib::pin $it $p] capacitance]
        if {$c ne ""} { set m [expr {$m eq "" ? $c : max($m, $c)}] }
    }
    return $m
}
# worst of TABLES over the arcs of CELL whose related pin is in PINS (ns)
proc worst {arcs cell pins tables slew load} {
    if {![dict exists $arcs $cell]} { return "" }
    set m ""
    foreach a [dict get $arcs $cell] {
        if {[dict get $a related_pin] ni $pins} continue
        foreach k $tables {
            if {![dict exists $a tables $k]} continue
            set v [lib_interp [dict get $a tables $k] $slew $load]
            set m [expr {$m eq "" ? $v : max($m, $v)}]
        }
    }
    return $m
}
proc judge {name got want} {
    if {![string is double -strict $got] || $want eq "" || ![string is double -strict $want]} {
        fail "$name: no figure (report '$got', reference '$want')"; return
    }
    set r [expr {$got / $want}]
    if {$r > 1.0 + $::tol || $r < 1.0 / (1.0 + $::tol)} {
        fail "$name: report $got, independent [format %.4g $want] (ratio [format %.2f $r], limit [format %.2f [expr {1 + $::tol}]])"
    } else { puts "ok $name: report $got, independent [format %.4g $want] (ratio [format %.2f $r])" }
}

set table [read_cell_table]
set hdlib [hd_lib_file tt_025C_1v80]
foreach f [list $hdlib $blib] { if {![file exists $f]} { puts "FAIL no $f"; exit 1 } }
set hdL [batik::lib::open_lib $hdlib]; set bL [batik::lib::open_lib $blib]
set hdarcs [lib_arcs $hdlib]; set barcs [lib_arcs $blib]
set n 0
if {![file exists $dmlf]} { puts "FAIL no $dmlf"; exit 1 }
foreach r [read_tsv $dmlf] {
    set c [dict get $r cell]
    if {[dict get $r corner] ne "tt_025C_1v80" || ![dict exists $table $c]} continue
    incr n
    set info [dict get $table $c]
    set di [data_inputs $info]
    set load [expr {[dict get $r load_ff] / 1000.0}]
    set hd sky130_fd_sc_hd__[dict get $r hd_cell]
    set ev [expr {[dict get $info static_clk] ? "cell_fall" : "cell_rise"}]
    set w [worst $hdarcs $hd $di {cell_rise cell_fall} $slew $load]
    judge "$c hd_delay_ps ($hd, kit Liberty)" [dict get $r hd_delay_ps] [expr {$w eq "" ? "" : $w * 1000}]
    set w [worst $hdarcs $hd $di $ev $slew $load]
    judge "$c hd_delay_eval_ps ($hd $ev, kit Liberty)" [dict get $r hd_delay_eval_ps] [expr {$w eq "" ? "" : $w * 1000}]
    set p [pincap $hdL $hd $di]
    judge "$c hd_cin_ff ($hd, kit Liberty)" [dict get $r hd_cin_ff] [expr {$p eq "" ? "" : $p * 1000}]
    set w [worst $barcs batik__$c $di {cell_rise cell_fall} $slew $load]
    judge "$c static_delay_ps (batik Liberty, data arcs)" [dict get $r static_delay_ps] [expr {$w eq "" ? "" : $w * 1000}]
    set w [worst $barcs batik__$c CLK $ev $slew $load]
    judge "$c dyn_delay_ps (batik Liberty, CLK $ev)" [dict get $r dyn_delay_ps] [expr {$w eq "" ? "" : $w * 1000}]
    set p [pincap $bL batik__$c $di]
    judge "$c static_cin_ff (batik Liberty)" [dict get $r static_cin_ff] [expr {$p eq "" ? "" : $p * 1000}]
}
if {!$n} { fail "$dmlf: no tt row of a library cell" }
exit [expr {$::bad ? 1 : 0}]
