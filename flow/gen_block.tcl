#!/usr/bin/env tclsh
# flow/gen_block.tcl -- writes the structural netlists of the block
#   flow/block.v     batik_pcu with every batik row cell (the real design)
#   flow/block_hd.v  the same logic with sky130_fd_sc_hd cells only (smoke
#                    variant: runs the flow before batik's views exist)
# Run: tclsh flow/gen_block.tcl   (the outputs are committed; the generator
# is the source, so that the two stay the same logic).
#
# batik_pcu: an 8-bit parity-and-compare unit. a, b are registered, and every
# result is registered again (sky130_fd_sc_hd__dfxtp_1), so that STA sees
# real flop-to-flop paths through the batik cells.
#   pa    = ^a                 xor4_1 x2 + xor2_1
#   pb    = ^b                 xor3_1, xnor3_1, xor2_2, xnor3_1
#   pab   = pa ^ pb            xor2_1  (= ^(a^b))
#   pdlo  = ^(a[3:0]^b[3:0])   dmlxor2a_1 / dmlxor2b_1 bit slices + xor4_1
#   pdhi  = pab ^ pdlo         xor2_2  (= ^(a[7:4]^b[7:4]))
#   err   = pa ^ pb ^ pab      xor3_1  (self-check: 0 in a working block)
#   eq    = a == b             eq2_1 x4, DML nand2 x2, DML nor2
#   gt    = a > b              gt1_1 x8, xnor2 x8, ripple of DML nand2 + inv_1
#   za,zb = a == 0, b == 0     DML nor2 x4, DML nand2 x2, DML nor2 (each)
# DML gates run in static mode: CLK sits on a clock net held at the static
# level by a tie cell (sky130_fd_sc_hd__conb_1): dml_clk_a = 1 for Type-A
# (dmlnor2a*, dmlxor2a), dml_clk_b = 0 for Type-B (dmlnand2b*, dmlxor2b).
# Four results pass batik__buf_1 before their flop.
#   tclsh flow/gen_block.tcl -subst "eq2_1 xor4_1" -o FILE
#     writes only the batik variant to FILE, with the cells named replaced by
#     their hd substitutes (a preview while some batik views are missing).
#   tclsh flow/gen_block.tcl -dir DIR
#     writes block.v and block_hd.v into DIR instead of flow/ (tests/test_block.sh
#     compares build/block/gen/ with the committed files; it writes no tracked file).
set here [file dirname [file normalize [info script]]]
set subst {}; set only ""; set outdir $here
# cells of the table whose schematic is not in the library (cells/wip/ holds
# schematics whose layouts are not yet clean) always get their hd substitute
set fh [open [file join $here .. cells hd_neighbours.tsv]]
foreach line [lrange [split [read $fh] \n] 1 end] {
    set c [lindex [split $line \t] 0]
    if {$c ne "" && ![file exists [file join $here .. cells $c.spice]]} { lappend subst $c }
}
close $fh
foreach {k v} $argv {
    switch -- $k { -subst { lappend subst {*}$v } -o { set only $v } -dir { set outdir $v } default { error "unknown option $k" } }
}

set insts {}   ;# {cell name {pin net ...}}
set nid 0
proc I {cell pins} {
    global insts nid
    lappend insts [list $cell u[incr nid] $pins]
}
proc bit {v i} { return "${v}_q\[$i\]" }

# --- tie cells: the DML clock nets held static
lappend insts [list conb tie_clk {HI dml_clk_a LO dml_clk_b_unused}]
lappend insts [list conb tie_clkb {HI dml_clk_a_unused LO dml_clk_b}]

# --- parity of a
I xor4_1 [list A [bit a 0] B [bit a 1] C [bit a 2] D [bit a 3] X palo]
I xor4_1 [list A [bit a 4] B [bit a 5] C [bit a 6] D [bit a 7] X pahi]
I xor2_1 {A palo B pahi X pa}
# --- parity of b
I xor3_1  [list A [bit b 0] B [bit b 1] C [bit b 2] X pb_t1]
I xnor3_1 [list A [bit b 3] B [bit b 4] C [bit b 5] X pb_t2]
I xor2_2  [list A [bit b 6] B [bit b 7] X pb_t3]
I xnor3_1 {A pb_t1 B pb_t2 C pb_t3 X pb}
I xor2_1 {A pa B pb X pab}
# --- low-nibble difference parity with DML xor2 slices
foreach i {0 1 2 3} c {dmlxor2a_1 dmlxor2b_1 dmlxor2a_1 dmlxor2b_1} {
    set clk [expr {[string match *a_1 $c] ? "dml_clk_a" : "dml_clk_b"}]
    I $c [list A [bit a $i] B [bit b $i] CLK $clk X d$i]
}
I xor4_1 {A d0 B d1 C d2 D d3 X pdlo}
I xor2_2 {A pab B pdlo X pdhi}
I xor3_1 {A pa B pb C pab X err}
# --- equality
foreach k {0 1 2 3} {
    set i [expr {2*$k}]; set j [expr {$i+1}]
    I eq2_1 [list A0 [bit a $i] A1 [bit a $j] B0 [bit b $i] B1 [bit b $j] X e$k]
}
set nands {dmlnand2bh_1 dmlnand2bh_2 dmlnand2b_1 dmlnand2b_2}
set nors  {dmlnor2a_1 dmlnor2a_2 dmlnor2af_1 dmlnor2af_2}
set ni 0; set oi 0
proc nand {a b y} {
    global nands ni
    I [lindex $nands [expr {$ni % 4}]] [list A $a B $b CLK dml_clk_b Y $y]; incr ni
}
proc nor {a b y} {
    global nors oi
    I [lindex $nors [expr {$oi % 4}]] [list A $a B $b CLK dml_clk_a Y $y]; incr oi
}
nand e0 e1 eq_n01
nand e2 e3 eq_n23
nor eq_n01 eq_n23 eq
# --- a > b: r_i = g_i | (a_i == b_i) & r_(i-1), MSB last
for {set i 0} {$i < 8} {incr i} {
    I gt1_1 [list A [bit a $i] B [bit b $i] X g$i]
    if {$i > 0} { I [expr {$i % 2 ? "xnor2_2" : "xnor2_1"}] [list A [bit a $i] B [bit b $i] Y x$i] }
}
set r g0
for {set i 1} {$i < 8} {incr i} {
    nand x$i $r gt_n$i
    I inv_1 [list A g$i Y gt_gn$i]
    set rn [expr {$i == 7 ? "gt" : "gt_r$i"}]
    nand gt_gn$i gt_n$i $rn
    set r $rn
}
# --- zero detect of a and b
foreach v {a b} {
    foreach k {0 1 2 3} {
        nor [bit $v [expr {2*$k}]] [bit $v [expr {2*$k+1}]] z${v}_o$k
    }
    nand z${v}_o0 z${v}_o1 z${v}_n0
    nand z${v}_o2 z${v}_o3 z${v}_n1
    nor z${v}_n0 z${v}_n1 z$v
}
# --- output buffers
foreach s {pa pb eq gt} {
    I buf_1 [list A $s X ${s}_b]
}
set outs {pa pb pab pdlo pdhi err eq gt za zb}
set dnet [dict create pa pa_b pb pb_b eq eq_b gt gt_b]

# --- hd substitutes for the smoke variant (no batik cell in it)
proc hdmap {cell name pins} {
    set p [dict create {*}$pins]
    set hd sky130_fd_sc_hd__
    switch -glob -- $cell {
        conb     { return [list [list ${hd}conb_1 $name $pins]] }
        inv_1    { return [list [list ${hd}inv_1 $name $pins]] }
        buf_1    { return [list [list ${hd}buf_1 $name $pins]] }
        xor2_?   { return [list [list ${hd}$cell $name $pins]] }
        xnor2_?  { return [list [list ${hd}$cell $name $pins]] }
        xor3_1 - xnor3_1 { return [list [list ${hd}$cell $name $pins]] }
        xor4_1 {
            dict with p {}
            return [list [list ${hd}xnor2_1 ${name}_0 [list A $A B $B Y ${name}_n0]] \
                         [list ${hd}xnor2_1 ${name}_1 [list A $C B $D Y ${name}_n1]] \
                         [list ${hd}xor2_1  ${name}_2 [list A ${name}_n0 B ${name}_n1 X $X]]]
        }
        eq2_1 {
            dict with p {}
            return [list [list ${hd}xor2_1 ${name}_0 [list A $A0 B $B0 X ${name}_n0]] \
                         [list ${hd}xor2_1 ${name}_1 [list A $A1 B $B1 X ${name}_n1]] \
                         [list ${hd}nor2_1 ${name}_2 [list A ${name}_n0 B ${name}_n1 Y $X]]]
        }
        gt1_1 { dict with p {}; return [list [list ${hd}nor2b_1 $name [list A $B B_N $A Y $X]]] }
        dmlnand2* { dict with p {}; return [list [list ${hd}nand2_[string index $cell end] $name [list A $A B $B Y $Y]]] }
        dmlnor2*  { dict with p {}; return [list [list ${hd}nor2_[string index $cell end] $name [list A $A B $B Y $Y]]] }
        dmlxor2*  { dict with p {}; return [list [list ${hd}xor2_1 $name [list A $A B $B X $X]]] }
        default { error "no hd substitute for $cell" }
    }
}

proc emit {file variant} {
    global insts outs dnet subst
    set f [open $file w]
    puts $f "// [file tail $file] -- written by flow/gen_block.tcl; do not edit."
    puts $f "// batik_pcu: 8-bit parity-and-compare unit ([expr {$variant eq "batik" ? "batik cells" : "hd-only smoke variant"}])."
    puts $f "module batik_pcu (clk, a, b, [join $outs {, }]);"
    puts $f "  input clk;\n  input \[7:0\] a;\n  input \[7:0\] b;"
    foreach o $outs { puts $f "  output $o;" }
    puts $f "  wire \[7:0\] a_q;\n  wire \[7:0\] b_q;"
    set body {}
    foreach it $insts {
        lassign $it cell name pins
        if {$variant eq "batik" && [lsearch -exact $subst $cell] >= 0} {
            if {[string match dml* $cell]} { set pins [dict remove $pins CLK] }
            set list [hdmap $cell $name $pins]
        } elseif {$variant eq "batik"} {
            set list [list [list [expr {$cell eq "conb" ? "sky130_fd_sc_hd__conb_1" : "batik__$cell"}] $name $pins]]
        } else {
            if {[string match dml* $cell]} { set pins [dict remove $pins CLK] }
            set list [hdmap $cell $name $pins]
        }
        if {$variant ne "batik" && $cell eq "conb"} continue
        foreach x $list { lappend body $x }
    }
    # wires
    set wires {}
    # internal result nets get a _c suffix; the ports are the flop outputs
    set ren {}
    foreach o $outs { dict set ren $o ${o}_c }
    set body [lmap x $body {
        lassign $x c nm pins
        list $c $nm [lmap {p n} $pins {list $p [expr {[dict exists $ren $n] ? [dict get $ren $n] : $n}]}]
    }]
    set body [lmap x $body { lassign $x c nm pins; list $c $nm [concat {*}$pins] }]
    foreach x $body {
        foreach {p n} [lindex $x 2] {
            if {![string match *_q\\\[* $n]} { dict set wires $n 1 }
        }
    }
    foreach w [lsort [dict keys $wires]] { if {[lsearch -exact $outs $w] < 0} { puts $f "  wire $w;" } }
    # input flops
    foreach v {a b} {
        for {set i 0} {$i < 8} {incr i} {
            puts $f "  sky130_fd_sc_hd__dfxtp_1 ${v}_reg_$i (.CLK(clk), .D(${v}\[$i\]), .Q(${v}_q\[$i\]));"
        }
    }
    foreach x $body {
        lassign $x cell name pins
        set conn {}
        foreach {p n} $pins { lappend conn ".$p\($n\)" }
        puts $f "  $cell $name ([join $conn {, }]);"
    }
    # output flops
    foreach o $outs {
        set d [expr {[dict exists $dnet $o] ? [dict get $dnet $o] : "${o}_c"}]
        puts $f "  sky130_fd_sc_hd__dfxtp_1 ${o}_reg (.CLK(clk), .D($d), .Q($o));"
    }
    puts $f "endmodule"
    close $f
}
# nets named like outputs are internal wires; outputs are the registered copies
if {$only ne ""} { emit $only batik; exit 0 }
file mkdir $outdir
emit [file join $outdir block.v] batik
emit [file join $outdir block_hd.v] hd
# count
set n [dict create]
foreach it $insts { dict incr n [lindex $it 0] }
foreach c [lsort [dict keys $n]] { puts [format "%-14s %d" $c [dict get $n $c]] }
