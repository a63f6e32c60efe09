#!/usr/bin/env tclsh
# char/verilog.tcl -- Verilog models of the batik cells (lib/batik.v).
#
#   tclsh char/verilog.tcl OUT.v ?-lib LIBERTY? ?-table cells/hd_neighbours.tsv? ?-cells DIR?
#
# One module per row of the table, `batik__NAME`, ports in the order of the
# .subckt line of DIR/NAME.spice (default cells/), power pins (template
# power_pins) only under `ifdef USE_POWER_PINS` as the kit's models do
# (otherwise supply0/supply1 nets). Functional model: one assign statement from
# the table's function column. DML cells (static_clk 0|1) model both modes:
#     Y = (CLK == !static_clk) ? static_clk : function
# i.e. Type-A (static CLK 1): CLK low precharges Y to 1; Type-B (static CLK 0):
# CLK high pre-discharges Y to 0; with CLK at its static (= evaluation) level the
# output is the logic function. With power pins, the output is x unless
# VPWR = 1 and VGND = 0.
# specify: one path per input -> output, polarity from the model's truth table
# (+=> positive unate, -=> negative unate, => non-unate). Delays (rise, fall)
# in ns: the Liberty cell_rise/cell_fall of that arc at the middle index of
# both table axes (first timing group of the arc), else the template's
# views/verilog_default_delay. Output is deterministic (modules in name order).
#
# The file also holds a small Liberty reader (namespace batik::lib), used by
# scripts/datasheet.tcl; sourcing it with ::BATIK_VERILOG_NOMAIN set only
# defines the procs.
set ::BATIK_CHAR_DIR [file dirname [file normalize [info script]]]
source [file join $::BATIK_CHAR_DIR .. batik template.tcl]

# ---------------------------------------------------------------- Liberty
namespace eval batik::lib {}

proc batik::lib::slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# Open a Liberty file: dict {text TEXT units {time_ns N cap_pf N volt N}}
proc batik::lib::open_lib {file} {
    set t [slurp $file]
    set head [string range $t 0 20000]
    set time 1.0; set cap 1.0; set volt 1.0
    if {[regexp {time_unit\s*:\s*"?([0-9.]+)\s*([munpf]?)s"?} $head -> v u]} {
        set time [expr {$v * [dict get {m 1e6 u 1e3 n 1.0 p 1e-3 f 1e-6 {} 1e9} $u]}]
    }
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?([munpf]?)f"?\s*\)} $head -> v u]} {
        set cap [expr {$v * [dict get {m 1e9 u 1e6 n 1e3 p 1.0 f 1e-3} $u]}]
    }
    if {[regexp {voltage_unit\s*:\s*"?([0-9.]+)\s*([m]?)V"?} $head -> v u]} {
        set volt [expr {$v * ($u eq "m" ? 1e-3 : 1.0)}]
    }
    # table templates: name -> {index_1 LIST index_2 LIST} (a table without
    # index lines takes its template's)
    set tpls {}
    foreach {- name body} [regexp -all -inline {(?:lu_table_template|power_lut_template)\s*\(\s*"?(\w+)"?\s*\)\s*\{([^\}]*)\}} $t] {
        foreach ax {1 2} {
            if {[regexp "index_$ax\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> v]} { dict set tpls $name index_$ax [split [string map {" " ""} $v] ,] }
        }
    }
    return [dict create text $t units [dict create time_ns $time cap_pf $cap volt $volt] templates $tpls]
}

proc batik::lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    return [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
}

# Parse a token list from index i (upvar) until "}" or end: list of items
#   {attr NAME VALUE} | {complex NAME ARGS} | {group NAME ARGS ITEMS}
proc batik::lib::items {toks ivar} {
    upvar $ivar i
    set out {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} { incr i; return $out }
        if {$t eq ";"} { incr i; continue }
        set name $t
        incr i
        set nx [lindex $toks $i]
        if {$nx eq ":"} {
            incr i
            set v {}
            while {$i < $n && [lindex $toks $i] ni {; \}}} { lappend v [string trim [lindex $toks $i] \"]; incr i }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list attr $name [join $v " "]]
        } elseif {$nx eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [string trim $a \"] }
                incr i
            }
            incr i
            if {[lindex $toks $i] eq "\{"} {
                incr i
                lappend out [list group $name $args [items $toks i]]
            } else {
                lappend out [list complex $name $args]
            }
        } else {
            # stray token: skip
        }
    }
    return $out
}

# Items of cell NAME (with or without quotes), or "" if absent.
proc batik::lib::cell {lib name} {
    set t [dict get $lib text]
    set s -1
    foreach form [list "cell (\"$name\")" "cell(\"$name\")" "cell ($name)" "cell($name)"] {
        set s [string first $form $t]
        if {$s >= 0} break
    }
    if {$s < 0} { return "" }
    set b [string first "\{" $t $s]
    set depth 0
    set j $b
    set len [string length $t]
    while {$j < $len} {
        set o [string first "\{" $t [expr {$j + 1}]]
        set c [string first "\}" $t [expr {$j + 1}]]
        if {$c < 0} break
        if {$o >= 0 && $o < $c} { incr depth; set j $o } else {
            if {$depth == 0} { set j $c; break }
            incr depth -1; set j $c
        }
    }
    set toks [tokens [string range $t [expr {$b + 1}] $j]]
    set i 0
    return [items $toks i]
}

proc batik::lib::find {items kind name} {
    set r {}
    foreach it $items {
        if {[lindex $it 0] eq $kind && [lindex $it 1] eq $name} { lappend r $it }
    }
    return $r
}
proc batik::lib::attr {items name {def ""}} {
    set a [lindex [find $items attr $name] 0]
    return [expr {$a eq "" ? $def : [lindex $a 2]}]
}
proc batik::lib::pin {items name} {
    foreach g [find $items group pin] {
        if {[lindex $g 2 0] eq $name} { return [lindex $g 3] }
    }
    return ""
}

# Value of a table group at the middle index of both axes.
proc batik::lib::mid {tab} {
    set v [lindex [find $tab complex values] 0 2]
    if {$v eq ""} { return "" }
    set rows {}
    foreach r $v { lappend rows [split [string map {" " ""} $r] ,] }
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}
# The axis value at the middle index (axis 1 or 2), "" if none; TPL: the
# table's template ({index_1 .. index_2 ..}) for a table without index lines.
proc batik::lib::midindex {tab axis {tpl ""}} {
    set v [lindex [find $tab complex index_$axis] 0 2 0]
    if {$v ne ""} {
        set l [split [string map {" " ""} $v] ,]
    } elseif {[dict exists $tpl index_$axis]} {
        set l [dict get $tpl index_$axis]
    } else { return "" }
    return [lindex $l [expr {[llength $l] / 2}]]
}

# Arcs of a cell: list of dicts {out O related P sense S rise R fall F
#   erise ER efall EF slew X load L} (times in library units, "" if absent);
# first timing group per (out, related). LIB (open_lib) gives the templates
# of tables without index lines.
proc batik::lib::arcs {items {lib ""}} {
    set r {}
    foreach g [find $items group pin] {
        set out [lindex $g 2 0]
        set body [lindex $g 3]
        set seen {}
        foreach tg [find $body group timing] {
            set tb [lindex $tg 3]
            set rp [attr $tb related_pin]
            if {$rp eq "" || [dict exists $seen $rp]} continue
            dict set seen $rp 1
            set crg [lindex [find $tb group cell_rise] 0]
            set cr [lindex $crg 3]
            set cf [lindex [find $tb group cell_fall] 0 3]
            set tpl {}
            if {$lib ne "" && [dict exists $lib templates [lindex $crg 2 0]]} { set tpl [dict get $lib templates [lindex $crg 2 0]] }
            set d [dict create out $out related $rp sense [attr $tb timing_sense] \
                rise [mid $cr] fall [mid $cf] slew [midindex $cr 1 $tpl] load [midindex $cr 2 $tpl] \
                erise "" efall ""]
            foreach pg [find $body group internal_power] {
                set pb [lindex $pg 3]
                if {[attr $pb related_pin] ne $rp} continue
                dict set d erise [mid [lindex [find $pb group rise_power] 0 3]]
                dict set d efall [mid [lindex [find $pb group fall_power] 0 3]]
                break
            }
            lappend r $d
        }
    }
    return $r
}

# ---------------------------------------------------------------- cells
namespace eval batik::vlog {}

# cells/hd_neighbours.tsv -> list of row dicts (keys from the header).
proc batik::vlog::table {file} {
    set rows {}
    set cols {}
    foreach line [split [batik::lib::slurp $file] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set f [split $line \t]
        # (tests/cases/generality/cases.tsv names its first column case)
        if {$cols eq ""} { set cols [lreplace $f 0 0 [expr {[lindex $f 0] eq "case" ? "cell" : [lindex $f 0]}]]; continue }
        set d {}
        foreach c $cols v $f { dict set d $c $v }
        lappend rows $d
    }
    return $rows
}

proc batik::vlog::subckt_ports {file} {
    set t [batik::lib::slurp $file]
    regsub -all {\n\+} $t { } t
    if {![regexp -line -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $t -> rest]} { error "$file: no .subckt" }
    set ps {}
    foreach w $rest { if {[string first = $w] >= 0} break; lappend ps $w }
    return $ps
}

# Model expression of a row as a Verilog expression (CLK handled for DML).
proc batik::vlog::vexpr {row} {
    set f [dict get $row function]
    set s [dict get $row static_clk]
    if {$s eq "-"} { return "($f)" }
    set pre [expr {!$s}]
    return "((CLK == 1'b$pre) ? 1'b$s : ($f))"
}

# Same, evaluated in Tcl for an assignment dict PIN -> 0/1.
proc batik::vlog::eval_row {row assign} {
    set f [dict get $row function]
    regsub -all {\m([A-Za-z_]\w*)\M} $f {[dict get $assign \1]} e
    set v [expr {[expr [subst -nobackslashes -novariables $e]] ? 1 : 0}]
    set s [dict get $row static_clk]
    if {$s ne "-" && [dict get $assign CLK] != $s} { return $s }
    return $v
}

# +, - or "" (non-unate) for input P of the model.
proc batik::vlog::polarity {row inputs p} {
    set up 0; set down 0
    set others [lsearch -all -inline -exact -not $inputs $p]
    set n [llength $others]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        set j 0
        foreach q $others { dict set a $q [expr {($k >> $j) & 1}]; incr j }
        dict set a $p 0; set y0 [eval_row $row $a]
        dict set a $p 1; set y1 [eval_row $row $a]
        if {$y1 > $y0} { set up 1 }
        if {$y1 < $y0} { set down 1 }
    }
    if {$up && !$down} { return + }
    if {$down && !$up} { return - }
    return ""
}

proc batik::vlog::ns {x} { return [format %.4f $x] }

proc batik::vlog::module {row ports lib} {
    set name batik__[dict get $row cell]
    set out [dict get $row output]
    set ins [split [dict get $row inputs] ,]
    set pw [batik::t power_pins]
    set sig {}; set pwr {}
    foreach p $ports {
        if {[lsearch -exact $pw $p] >= 0} { lappend pwr $p } else { lappend sig $p }
    }
    foreach p [concat $ins [list $out]] {
        if {[lsearch -exact $sig $p] < 0} { error "$name: pin $p of the table is not a port of the schematic" }
    }
    set items ""
    if {$lib ne ""} { set items [batik::lib::cell $lib $name] }
    set arcs [expr {$items eq "" ? {} : [batik::lib::arcs $items]}]
    set tu [expr {$lib eq "" ? 1.0 : [dict get $lib units time_ns]}]
    set v "`celldefine\nmodule $name (\n"
    append v "    [join $sig ",\n    "]\n`ifdef USE_POWER_PINS\n    ,\n    [join $pwr ",\n    "]\n`endif\n);\n"
    foreach p $sig {
        append v "    [expr {$p eq $out ? "output" : "input "}] $p;\n"
    }
    append v "`ifdef USE_POWER_PINS\n"
    foreach p $pwr { append v "    input  $p;\n" }
    append v "    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);\n`else\n"
    foreach p $pwr {
        append v "    [expr {$p in {VPWR VPB} ? "supply1" : "supply0"}] $p;\n"
    }
    append v "    wire pwrgood = 1'b1;\n`endif\n"
    append v "    assign $out = pwrgood ? [vexpr $row] : 1'bx;\n"
    append v "\n    specify\n"
    set src [expr {$arcs eq "" ? "default" : "liberty"}]
    foreach p $ins {
        set r ""; set f ""
        foreach a $arcs {
            if {[dict get $a out] eq $out && [dict get $a related] eq $p} {
                set r [dict get $a rise]; set f [dict get $a fall]; break
            }
        }
        if {$r eq "" || $f eq ""} {
            set r [batik::t views verilog_default_delay]; set f $r
            set tu1 1.0
        } else { set tu1 $tu }
        set pol [polarity $row $ins $p]
        append v "        ($p $pol=> $out) = ([ns [expr {$r * $tu1}]], [ns [expr {$f * $tu1}]]);\n"
    }
    append v "    endspecify\nendmodule\n`endcelldefine\n"
    return $v
}

proc batik::vlog::main {argv} {
    set root [file normalize [file join $::BATIK_CHAR_DIR ..]]
    set out ""; set libf ""; set tab [file join $root cells hd_neighbours.tsv]
    set cdir [file join $root cells]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -lib   { set libf [lindex $argv [incr i]] }
            -table { set tab [lindex $argv [incr i]] }
            -cells { set cdir [lindex $argv [incr i]] }
            default { set out $a }
        }
    }
    if {$out eq ""} {
        puts stderr "usage: tclsh char/verilog.tcl OUT.v ?-lib LIBERTY? ?-table TSV? ?-cells DIR?"
        exit 2
    }
    set lib ""
    if {$libf ne ""} { set lib [batik::lib::open_lib $libf] }
    set rows [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} [table $tab]]
    set text "// batik cell models -- written by char/verilog.tcl; do not edit.\n"
    append text "// Delays: [expr {$libf eq "" ? "template default (no Liberty given)" : "Liberty [file tail $libf], middle index of cell_rise/cell_fall"}].\n"
    append text "`timescale [batik::t views verilog_timescale]\n`default_nettype none\n\n"
    foreach row $rows {
        # only library cells: a table row without a schematic in DIR (e.g. one
        # kept in cells/wip/) has no views to model
        set sch [file join $cdir [dict get $row cell].spice]
        if {![file exists $sch]} continue
        set ports [subckt_ports $sch]
        append text [module $row $ports $lib] "\n"
    }
    append text "`default_nettype wire\n"
    set tmp $out.tmp
    set fh [open $tmp w]; fconfigure $fh -translation lf
    puts -nonewline $fh $text; close $fh
    file rename -force $tmp $out
}

if {![info exists ::BATIK_VERILOG_NOMAIN]} {
    if {[catch {batik::vlog::main $argv} err]} {
        puts stderr "verilog: $err"
        exit 1
    }
}
