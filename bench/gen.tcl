# bench/gen.tcl -- structural Verilog of the benchmark circuits of issue 9.
#   tclsh bench/gen.tcl BENCH VARIANT OUT.v      (BENCH chain|decoder)
#   tclsh bench/gen.tcl -list BENCH              (the variants of BENCH)
# Writes OUT.v (module BENCH_VARIANT) and prints one line per variant fact:
#   "PORTS in ...", "OUTS ...", "CELLS a b ...", "CLOCKED 0|1".
#
# chain ("Dual Mode Logic - High speed and energy efficient address decoder",
#   section "Analysis of the NAND-NOR chain", Fig. 2): 20 gates,
#   NAND2 at odd stages, NOR2 at even stages; the chain signal enters pin A,
#   the side input B holds the non-controlling value (port hi for NAND, lo
#   for NOR), so OUT = IN after 20 inversions.
#   dml: B-A form, Type-B NAND on clk, Type-A NOR on clkb; stages 1-4 headed
#        (NAND) / footed (NOR), stages 5-20 unheaded / unfooted.
#   hd : the same chain in sky130_fd_sc_hd nand2_1 / nor2_1.
# decoder ("Dual Mode Logic - High speed and energy efficient address decoder",
#   section "Design and Analysis of Address Decoder"): 3-to-8 from
#   three input inverters (complements), a predecode stage of four 2-input
#   gates over (a1, a0) and eight output gates with the a2 literal.
#   hd    : Y[i] = NOR2(NAND2(l1,l0), !l2)    sky130_fd_sc_hd inv_1/nand2_1/nor2_1
#   ba    : same in DML B-A form: NAND Type-B headed (first stage), NOR Type-A
#   ab    : DML A-B form: P = NOR2 Type-A footed(!l1,!l0) (first stage),
#           YN[i] = NAND2 Type-B(P, l2): active-low outputs
#   baf, abf: ba and ab with every gate headed / footed (the output stage
#           too: its a2 literal input is not precharged, so an unfooted /
#           unheaded output gate conducts through its precharge device
#           whenever the literal turns its network on)
#   static: batik static cells: P = gt1(l1, !l0) = l1&l0, Y[i] = gt1(P, !l2)
#   (li = the literal of address bit i for output i: ai if bit i of the
#   output number is 1, else !ai.)
# Type-B gates take clk, Type-A gates clkb; static mode is clk=0 (clkb=1).
# the headed / footed cells (bench/pick.sh chooses them)
set ::HEADED [expr {[info exists ::env(BENCH_HEADED)] ? $::env(BENCH_HEADED) : "dmlnand2bh_1"}]
set ::FOOTED [expr {[info exists ::env(BENCH_FOOTED)] ? $::env(BENCH_FOOTED) : "dmlnor2af_1"}]
set ::BENCHES {chain {dml hd} decoder {hd static ba ab baf abf}}

proc lit {bit val} { return [expr {$val ? "a$bit" : "an$bit"}] }
proc nlit {bit val} { return [expr {$val ? "an$bit" : "a$bit"}] }

proc gen {bench var} {
    set cells {}; set body ""; set n 0
    set clocked 0
    proc inst {master pins} {
        upvar body body n n cells cells
        set c {}
        foreach {p net} $pins { lappend c ".${p}($net)" }
        append body "  $master u[incr n] ([join $c {, }]);\n"
        lappend cells $master
    }
    if {$bench eq "chain"} {
        set ins {in hi lo}; set outs {out}
        if {$var eq "dml"} { lappend ins clk clkb; set clocked 1 }
        set prev in
        for {set s 1} {$s <= 20} {incr s} {
            set y [expr {$s == 20 ? "out" : "n$s"}]
            set nand [expr {$s % 2 == 1}]
            switch $var {
                dml {
                    if {$nand} {
                        set m [expr {$s <= 4 ? "batik__$::HEADED" : "batik__dmlnand2b_1"}]
                        inst $m [list A $prev B hi CLK clk Y $y]
                    } else {
                        set m [expr {$s <= 4 ? "batik__$::FOOTED" : "batik__dmlnor2a_1"}]
                        inst $m [list A $prev B lo CLK clkb Y $y]
                    }
                }
                hd {
                    if {$nand} { inst sky130_fd_sc_hd__nand2_1 [list A $prev B hi Y $y]
                    } else { inst sky130_fd_sc_hd__nor2_1 [list A $prev B lo Y $y] }
                }
                default { error "chain has no variant $var" }
            }
            set prev $y
        }
        set wires {}
        for {set s 1} {$s < 20} {incr s} { lappend wires n$s }
    } elseif {$bench eq "decoder"} {
        set ins {a0 a1 a2}; set outs {}
        if {$var in {ba ab baf abf}} { lappend ins clk clkb; set clocked 1 }
        set inv [expr {$var eq "hd" ? "sky130_fd_sc_hd__inv_1" : "batik__inv_1"}]
        foreach b {0 1 2} { inst $inv [list A a$b Y an$b] }
        set wires {an0 an1 an2}
        for {set k 0} {$k < 4} {incr k} {
            set b1 [expr {($k >> 1) & 1}]; set b0 [expr {$k & 1}]
            lappend wires p$k
            switch $var {
                hd     { inst sky130_fd_sc_hd__nand2_1 [list A [lit 1 $b1] B [lit 0 $b0] Y p$k] }
                ba - baf { inst batik__$::HEADED [list A [lit 1 $b1] B [lit 0 $b0] CLK clk Y p$k] }
                ab - abf { inst batik__$::FOOTED [list A [nlit 1 $b1] B [nlit 0 $b0] CLK clkb Y p$k] }
                static { inst batik__gt1_1 [list A [lit 1 $b1] B [nlit 0 $b0] X p$k] }
                default { error "decoder has no variant $var" }
            }
        }
        for {set i 0} {$i < 8} {incr i} {
            set k [expr {$i & 3}]; set b2 [expr {($i >> 2) & 1}]
            switch $var {
                hd     { inst sky130_fd_sc_hd__nor2_1 [list A p$k B [nlit 2 $b2] Y y$i]; lappend outs y$i }
                ba     { inst batik__dmlnor2a_1 [list A p$k B [nlit 2 $b2] CLK clkb Y y$i]; lappend outs y$i }
                ab     { inst batik__dmlnand2b_1 [list A p$k B [lit 2 $b2] CLK clk Y yn$i]; lappend outs yn$i }
                baf    { inst batik__$::FOOTED [list A p$k B [nlit 2 $b2] CLK clkb Y y$i]; lappend outs y$i }
                abf    { inst batik__$::HEADED [list A p$k B [lit 2 $b2] CLK clk Y yn$i]; lappend outs yn$i }
                static { inst batik__gt1_1 [list A p$k B [nlit 2 $b2] X y$i]; lappend outs y$i }
            }
        }
    } else { error "no bench $bench" }
    set mod ${bench}_$var
    set v "// generated by bench/gen.tcl $bench $var -- do not edit\n"
    append v "module $mod ([join [concat $ins $outs] {, }]);\n"
    foreach p $ins { append v "  input $p;\n" }
    foreach p $outs { append v "  output $p;\n" }
    foreach w $wires { append v "  wire $w;\n" }
    append v $body "endmodule\n"
    return [list $v $ins $outs [lsort -unique $cells] $clocked]
}

if {[lindex $argv 0] eq "-list"} {
    puts [dict get $::BENCHES [lindex $argv 1]]
    exit 0
}
lassign $argv bench var out
lassign [gen $bench $var] v ins outs cells clocked
set fh [open $out w]; puts -nonewline $fh $v; close $fh
puts "PORTS $ins"
puts "OUTS $outs"
puts "CELLS $cells"
puts "CLOCKED $clocked"
