# tests/schem_deck.tcl -- static-mode truth-table check of the hand-written
# schematics cells/*.spice against cells/hd_neighbours.tsv.
#
#   tclsh tests/schem_deck.tcl deck  DIR [TABLE [SCHEMDIR]]
#                                          writes DIR/schem.sp (one ngspice
#                                          deck: models loaded once, every cell
#                                          and every planted fault instantiated)
#   tclsh tests/schem_deck.tcl check DIR   reads DIR/schem.log and prints
#                                          "ok NAME" / "FAIL NAME: why"
#   tclsh tests/schem_deck.tcl lint  [TABLE [SCHEMDIR]]
#                                          device rules of each schematic
#
# TABLE: cells/hd_neighbours.tsv (default) or a table of its columns by the
# same header names, whose first column may be `case` instead of `cell`
# (tests/cases/generality/cases.tsv); other columns are ignored.
# SCHEMDIR: where NAME.spice and planted faults bad_NAME.spice are (default:
# cells/ and cells/wip/, faults in tests/cases/schem/).
#
# Each schematic is simulated in the kit's device form (check/kitform.tcl:
# M cards as X cards, a finger narrower than the template's narrow_below
# named as the kit names it, widths in microns), the netlist the LVS
# reference is, and every device's width is checked against the bins of the
# library the deck loads (the kit's combined library: char/models.tcl's
# combined cards are those cards) before ngspice runs: a width no bin covers
# is a FAIL naming the file and the device, and that schematic is not run.
#
# Inputs step through every combination (binary count, first listed input is
# the MSB) with CLK held at the cell's static level; each output is sampled at
# the end of its step and must lie within 10% of the expected rail.
# Planted faults live in tests/cases/schem/bad_CELL.spice (same subckt name
# as the cell, renamed here); each must FAIL, which prints "ok fault caught".

set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT batik template.tcl]
source [file join $ROOT check kitform.tcl]
source [file join $ROOT char models.tcl]

set VDD   1.8
set STEP  2e-9      ;# seconds per input combination
set EDGE  50e-12
set CLOAD 2e-15

# TABLE and SCHEMDIR of this run (the optional arguments)
set TABLE [file join $ROOT cells hd_neighbours.tsv]
set SCHEMDIR ""

# cells: list of dicts {cell hd function clk out inputs}
# a cell's schematic: cells/NAME.spice, or cells/wip/ for cells whose
# layouts are not yet clean (their schematics are still checked here);
# SCHEMDIR/NAME.spice when a SCHEMDIR is given
proc cellfile {c} {
    if {$::SCHEMDIR ne ""} { return [file join $::SCHEMDIR $c.spice] }
    set f [file join $::ROOT cells $c.spice]
    if {![file exists $f]} { set f [file join $::ROOT cells wip $c.spice] }
    return $f
}
proc faultfile {c} {
    set d [expr {$::SCHEMDIR ne "" ? $::SCHEMDIR : [file join $::ROOT tests cases schem]}]
    return [file join $d bad_$c.spice]
}

# columns by the header's names; the first column (cell or case) names the unit
proc read_table {} {
    set f [open $::TABLE]
    set rows {}
    set cols {}
    foreach line [split [read $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fs [split $line \t]
        if {![llength $cols]} {
            if {[lindex $fs 0] ni {cell case}} { error "$::TABLE: first line is no header (cell or case, hd_cell, function, static_clk, output, inputs)" }
            set cols $fs
            foreach k {hd_cell function static_clk output inputs} {
                if {$k ni $cols} { error "$::TABLE: no column $k" }
            }
            continue
        }
        set r {}
        foreach k $cols v $fs { dict set r $k $v }
        set ins [lsearch -all -inline -not -exact [split [dict get $r inputs] ,] CLK]
        lappend rows [dict create cell [lindex $fs 0] hd [dict get $r hd_cell] function [dict get $r function] \
            clk [dict get $r static_clk] out [dict get $r output] inputs $ins]
    }
    close $f
    return $rows
}

# expected output (0/1) of FUNCTION under the assignment dict VALS
proc evalfn {fn vals} {
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $fn {[dict get $vals \1]}]
    return [expr [subst $e]]
}

# subckt pin order of a spice file (first .subckt line, '+' lines joined)
proc subckt_pins {text} {
    foreach {- line} [concat {*}[kitform::logical $text schematic]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            return [list $name [regexp -all -inline {\S+} $pins]]
        }
    }
    error "no .subckt"
}

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# instances to test: the cells, then planted faults (tag fault:CELL)
proc units {} {
    set out {}
    foreach r [read_table] {
        set c [dict get $r cell]
        lappend out [dict merge $r [dict create name $c sub batik__$c \
            file [cellfile $c] fault 0]]
        set bad [faultfile $c]
        if {[file exists $bad]} {
            lappend out [dict merge $r [dict create name bad_$c sub batik__bad_$c \
                file $bad fault 1]]
        }
    }
    return $out
}

# kit form of a schematic file (check/kitform.tcl); an error names FILE:LINE
proc kit_text {file} {
    return [kitform::convert [slurp $file] $file]
}

proc pwl {bits} {
    # bits: list of 0/1, one per STEP
    set pts "0 [expr {[lindex $bits 0]*$::VDD}]"
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set t [expr {$k*$::STEP}]
        set v0 [expr {[lindex $bits $k-1]*$::VDD}]
        set v1 [expr {[lindex $bits $k]*$::VDD}]
        append pts " [format %.4g $t] $v0 [format %.4g [expr {$t+$::EDGE}]] $v1"
    }
    return "PWL($pts)"
}

proc write_deck {dir} {
    file mkdir $dir
    set lib [batik::pdkfile spice_lib]
    # the bins checked are the combined library's: the deck must load that one
    if {[file tail [file dirname $lib]] ne "combined"} { error "template pdk spice_lib $lib: the width check knows the bins of libs.tech/combined only" }
    set kit [::charmodels::kit_dir tt]
    set d "* batik schematic truth-table deck (generated by tests/schem_deck.tcl)\n"
    append d ".lib \"$lib\" tt\n"
    append d "VPWR vpwr 0 $::VDD\nVGND vgnd 0 0\n"
    append d ".param vdd=$::VDD\n"
    set maxk 1
    set meas ""
    set exp {}
    set notrun {}
    foreach u [units] {
        set name [dict get $u name]
        # the kit form, and every width covered by the library's bins
        if {[catch {kit_text [dict get $u file]} text]} { lappend notrun [list $name [dict get $u fault] "kit form: [string map {\n { }} $text]"]; continue }
        set bad [::charmodels::check_widths $text tt $kit "[dict get $u file] (kit form)"]
        if {[llength $bad]} { lappend notrun [list $name [dict get $u fault] "width no model of the kit's combined library covers (not simulated): [join $bad {; }]"]; continue }
        lassign [subckt_pins $text] sub -
        # connect by the GOOD cell's pin order (by position, as a netlist
        # would), so that a fault which swaps pins is seen as swapped
        if {[catch {subckt_pins [kit_text [cellfile [dict get $u cell]]]} gp]} { lappend notrun [list $name [dict get $u fault] "its cell's schematic: $gp"]; continue }
        set pins [lindex $gp 1]
        # rename the subckt so that faults and good cells coexist
        set text [regsub -all -nocase "\\m$sub\\M" $text [dict get $u sub]]
        append d "\n* ---- $name ([dict get $u file])\n$text\n"
        set ins [dict get $u inputs]
        set n [llength $ins]
        set ncomb [expr {1 << $n}]
        if {$ncomb > $maxk} { set maxk $ncomb }
        set conn {}
        foreach p $pins {
            switch -- $p {
                VPWR - VPB { lappend conn vpwr }
                VGND - VNB { lappend conn vgnd }
                CLK        { lappend conn ${name}_clk }
                default    { lappend conn ${name}_$p }
            }
        }
        foreach p $pins {
            if {$p ni [concat $ins CLK [dict get $u out] VPWR VPB VGND VNB]} {
                error "$name: pin $p not in hd_neighbours.tsv"
            }
        }
        append d "X$name [join $conn] [dict get $u sub]\n"
        append d "C$name ${name}_[dict get $u out] 0 $::CLOAD\n"
        if {"CLK" in $pins} {
            set cv [dict get $u clk]
            if {$cv ni {0 1}} { error "$name has CLK but static_clk is '$cv'" }
            append d "V${name}_clk ${name}_clk 0 [expr {$cv*$::VDD}]\n"
        }
        for {set j 0} {$j < $n} {incr j} {
            set bits {}
            for {set k 0} {$k < $ncomb} {incr k} {
                lappend bits [expr {($k >> ($n-1-$j)) & 1}]
            }
            append d "V${name}_[lindex $ins $j] ${name}_[lindex $ins $j] 0 [pwl $bits]\n"
        }
        for {set k 0} {$k < $ncomb} {incr k} {
            set vals {}
            for {set j 0} {$j < $n} {incr j} {
                dict set vals [lindex $ins $j] [expr {($k >> ($n-1-$j)) & 1}]
            }
            if {$k == 0} { set kickbits {} }
            set want [expr {[evalfn [dict get $u function] $vals] ? 1 : 0}]
            set m [string tolower "m_${name}_$k"]
            append meas ".measure tran $m find v(${name}_[dict get $u out]) at=[format %.4g [expr {($k+0.95)*$::STEP}]]\n"
            lappend exp [list $name [dict get $u fault] $k $vals $want $m]
            lappend kickbits [expr {!$want}]
        }
        # kick: drive the output to the WRONG rail through a 1 kohm switch early
        # in every step, then release it; a floating or too-weak output stays
        # wrong and is caught (a transient alone would see stored charge).
        append d "V${name}_kick ${name}_kick 0 [pwl $kickbits]\n"
        append d "S${name} ${name}_[dict get $u out] ${name}_kick kick 0 kicksw\n"
    }
    # kick control: on from 0.30 to 0.40 of every step
    set pts "0 0"
    for {set k 0} {$k < $maxk} {incr k} {
        foreach {f v0 v1} {0.30 0 1 0.40 1 0} {
            set t [expr {($k+$f)*$::STEP}]
            append pts " [format %.5g $t] $v0 [format %.5g [expr {$t+$::EDGE}]] $v1"
        }
    }
    append d "Vkick kick 0 PWL($pts)\n"
    append d ".model kicksw sw vt=0.5 vh=0.1 ron=1k roff=1e12\n"
    append d "\n$meas"
    append d ".tran 10p [format %.4g [expr {$maxk*$::STEP}]]\n"
    append d ".control\nrun\nquit\n.endc\n.end\n"
    set f [open [file join $dir schem.sp] w]; puts -nonewline $f $d; close $f
    set f [open [file join $dir schem.exp] w]; puts $f [join $exp \n]; close $f
    set f [open [file join $dir schem.notrun] w]; puts -nonewline $f [join $notrun \n]; close $f
}

proc check {dir} {
    set meas {}
    foreach line [split [slurp [file join $dir schem.log]] \n] {
        if {[regexp {^\s*(m_\S+)\s*=\s*(\S+)} $line -> m v]} { dict set meas $m $v }
    }
    set hi [expr {0.9*$::VDD}]; set lo [expr {0.1*$::VDD}]
    set bad {}; set fault {}; set order {}
    foreach e [split [string trim [slurp [file join $dir schem.exp]]] \n] {
        lassign $e name isfault k vals want m
        if {$name ni $order} { lappend order $name; dict set fault $name $isfault; dict set bad $name {} }
        if {![dict exists $meas $m]} {
            dict lappend bad $name "combo $k ($vals): no measurement"
            continue
        }
        set v [dict get $meas $m]
        if {($want && $v < $hi) || (!$want && $v > $lo)} {
            dict lappend bad $name "[join $vals {}]: [format %.3f $v] V, want $want"
        }
    }
    # schematics not simulated (kit form or width): each a FAIL, a fault too
    # (a fault not simulated is not caught)
    set nf [file join $dir schem.notrun]
    if {![file exists $nf]} { puts "FAIL schem_deck: no $nf (deck not written by this version)" }
    foreach e [expr {[file exists $nf] ? [split [slurp $nf] \n] : {}}] {
        if {$e eq ""} continue
        lassign $e name isfault why
        lappend order $name; dict set fault $name 0; dict set bad $name [list $why]
    }
    foreach name $order {
        set errs [dict get $bad $name]
        if {[dict get $fault $name]} {
            if {[lsearch -glob $errs "*no measurement"] >= 0} {
                puts "FAIL $name: no simulation result, fault cannot be judged"
            } elseif {[llength $errs]} {
                puts "ok $name fault caught ([llength $errs] wrong: [lindex $errs 0])"
            } else {
                puts "FAIL $name: planted fault NOT caught"
            }
        } elseif {[llength $errs]} {
            puts "FAIL $name: [join [lrange $errs 0 3] {; }]"
        } else {
            puts "ok $name"
        }
    }
}

# Device rules of the hand-written schematics (brief: models, bulks, L, W),
# the numbers from the template: L = device l; W on device wgrid; each
# finger (W/nf) at least its row's wmin; a row's narrow model (the kit's
# name for a finger narrower than narrow_below) only for such fingers.
proc lint {} {
    set rowof {}
    foreach r {p n} { dict set rowof [batik::t rows $r model] $r; dict set rowof [batik::t rows $r narrow_model] $r }
    set bulk {p VPB n VNB}
    set num {^([0-9]+\.?[0-9]*|\.[0-9]+)$}
    foreach r [read_table] {
        set c [dict get $r cell]
        set why {}
        set text [slurp [cellfile $c]]
        lassign [subckt_pins $text] sub pins
        if {$sub ne "batik__$c"} { lappend why "subckt is $sub" }
        if {[lrange $pins end-3 end] ne {VGND VNB VPB VPWR}} { lappend why "power pins '$pins'" }
        if {![regexp {^\*} $text]} { lappend why "no leading comment" }
        set ndev 0
        if {[catch {kitform::logical $text [cellfile $c]} lines]} { puts "FAIL lint $c: $lines"; continue }
        foreach rec $lines {
            set line [lindex $rec 1]
            if {![regexp -nocase {^[xm]} $line]} continue
            incr ndev
            regsub -all {\s*=\s*} $line = line
            set toks [regexp -all -inline {\S+} $line]
            set pos [lsearch -all -inline -not -glob $toks *=*]
            set par {}
            foreach t [lsearch -all -inline -glob $toks *=*] {
                set i [string first = $t]
                dict set par [string tolower [string range $t 0 $i-1]] [string range $t $i+1 end]
            }
            lassign $pos nm d g s b model
            if {[llength $pos] != 6} { lappend why "$nm: expected d g s b MODEL, got '[join [lrange $pos 1 end]]'"; continue }
            if {![dict exists $rowof $model]} { lappend why "$nm model $model"; continue }
            set row [dict get $rowof $model]
            if {$b ne [dict get $bulk $row]} { lappend why "$nm bulk $b" }
            if {![dict exists $par l] || ![regexp $num [dict get $par l]] || abs([dict get $par l] - [batik::t device l]) > 1e-9} {
                lappend why "$nm L=[expr {[dict exists $par l] ? [dict get $par l] : {none}}]"
            }
            set nf 1
            if {[dict exists $par nf]} { set nf [dict get $par nf] }
            if {![dict exists $par w] || ![regexp $num [dict get $par w]] || ![regexp $num $nf] || $nf < 1} {
                lappend why "$nm width '[expr {[dict exists $par w] ? [dict get $par w] : {}}]' nf '$nf'"; continue
            }
            set wv [dict get $par w]
            set fw [expr {$wv / double($nf)}]
            set wmin [batik::t rows $row wmin]
            if {$fw < $wmin - 1e-9} { lappend why "$nm W=$wv[expr {$nf != 1 ? " nf=$nf" : ""}] < $wmin" }
            set gr [batik::t device wgrid]
            if {abs($wv/$gr - round($wv/$gr)) > 1e-6} { lappend why "$nm W=$wv off $gr grid" }
            if {$model eq [batik::t rows $row narrow_model] && $fw >= [batik::t rows $row narrow_below] - 1e-9} {
                lappend why "$nm $model is the kit's name for fingers narrower than [batik::t rows $row narrow_below], not W=$wv nf=$nf"
            }
        }
        if {$ndev == 0} { lappend why "no devices" }
        if {[llength $why]} { puts "FAIL lint $c: [join $why {; }]" } else { puts "ok lint $c ($ndev devices)" }
    }
}

# optional TABLE and SCHEMDIR
proc set_table {args} {
    lassign $args t d
    if {$t ne ""} { set ::TABLE [file normalize $t] }
    if {$d ne ""} { set ::SCHEMDIR [file normalize $d] }
}

switch -- [lindex $argv 0] {
    deck  { set_table {*}[lrange $argv 2 3]; write_deck [lindex $argv 1] }
    check { check [lindex $argv 1] }
    lint  { set_table {*}[lrange $argv 1 2]; lint }
    default { puts stderr "usage: schem_deck.tcl deck DIR \[TABLE \[SCHEMDIR\]\] | check DIR | lint \[TABLE \[SCHEMDIR\]\]"; exit 2 }
}
