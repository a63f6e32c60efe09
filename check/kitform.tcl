#!/usr/bin/env tclsh
# check/kitform.tcl -- a hand-written schematic in the kit's device form: the
# LVS reference netgen compares a layout with, and the netlist the schematic
# simulations run.
#
#   tclsh check/kitform.tcl IN.spice OUT.spice
#
# The schematic as written, read as ngspice reads it, changed only where the
# kit's tools need it:
#   - comment lines (first non-blank '*') dropped; '+' lines joined onto the
#     line they continue (comment lines between them skipped, as ngspice does);
#     end-of-line comments cut as ngspice 45 cuts them: ';' and '//' anywhere
#     outside quotes, '$' and '--' after white space (measured with
#     `listing` on this machine's ngspice; tests/test_kitform.sh holds it);
#   - M cards become X cards (the kit's devices are subcircuits: netgen reads
#     an M card as a primitive MOSFET, ngspice finds no model for it);
#   - a finger (W/nf) narrower than the template's `rows R narrow_below` is
#     named `rows R narrow_model` (sky130_fd_pr__special_nfet_01v8), as the
#     kit's Magic tech extracts it and as the kit's combined ngspice library
#     models it; a device already written with that name keeps it;
#   - W and L in microns, plain numbers (0.36u, 360n, 3.6e-7 -> 0.36);
#     mult=N written m=N (netgen drops `mult` but multiplies by `m`).
# Everything else of the .subckt (port order, net names, other parameters)
# is copied; lines outside it (.include, .param, .end) are left out.
# It reads the text itself, not through batik/spice.tcl: the reference must
# not share the generator's reading of the schematic.
# Bad input: "FILE:LINE: cause" on stderr, exit 1, OUT untouched.

namespace eval kitform {
    variable here [file dirname [file normalize [info script]]]
}
source [file join [file dirname $kitform::here] batik template.tcl]

proc kitform::fail {file line msg} {
    return -code error -errorcode {BATIK INPUT} "$file:$line: $msg"
}

# strip LINE -> LINE without its end-of-line comment (ngspice 45's rules)
proc kitform::strip {s} {
    set q ""
    set n [string length $s]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $s $i]
        if {$q ne ""} { if {$c eq $q} { set q "" }; continue }
        if {$c in {' \"}} { set q $c; continue }
        if {$c eq "\{"} { set q "\}"; continue }
        if {$c eq ";" || [string range $s $i [expr {$i+1}]] eq "//"} { return [string range $s 0 [expr {$i-1}]] }
        if {$i > 0 && [string is space [string index $s [expr {$i-1}]]]
            && ($c eq "\$" || [string range $s $i [expr {$i+1}]] eq "--")} {
            return [string range $s 0 [expr {$i-1}]]
        }
    }
    return $s
}

# logical TEXT FILE -> list of {LINE TEXT}: comments dropped, '+' joined
proc kitform::logical {text file} {
    set out {}
    set n 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        incr n
        set s [string trim $raw]
        if {$s eq "" || [string index $s 0] eq "*"} continue
        set s [string trim [strip $s]]
        if {[string index $s 0] eq "+"} {
            if {![llength $out]} { fail $file $n "'+' continuation with no line to continue" }
            lset out end 1 "[lindex $out end 1] [string range $s 1 end]"
            continue
        }
        if {$s eq ""} continue
        lappend out [list $n $s]
    }
    return $out
}

# microns FILE LINE VALUE -> plain microns
proc kitform::microns {file line v} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(u|um|n|nm)?$} $v -> num suf]} {
        fail $file $line "not a plain length: '$v'"
    }
    set num [expr {double($num)}]
    switch -- [string tolower $suf] {
        u - um { set um $num }
        n - nm { set um [expr {$num * 1e-3}] }
        default { set um [expr {abs($num) < 1e-3 ? $num * 1e6 : $num}] }
    }
    set s [string trimright [string trimright [format %.6f $um] 0] .]
    return $s
}

# convert TEXT FILE -> the kit-form text
proc kitform::convert {text file} {
    # model (lower case) -> {row narrow?}
    set models {}
    foreach r {p n} {
        dict set models [string tolower [batik::t rows $r model]] $r
        dict set models [string tolower [batik::t rows $r narrow_model]] $r
    }
    set out "* [file tail $file] in the kit's device form (check/kitform.tcl)\n"
    set names {}
    set insub 0
    set lines [logical $text $file]
    foreach rec $lines { dict set names [string toupper [lindex [lindex $rec 1] 0]] 1 }
    foreach rec $lines {
        lassign $rec line s
        # tokens with '=' as its own token, quotes kept whole
        set toks [regexp -all -inline {'[^']*'|"[^"]*"|\{[^\}]*\}|=|[^\s=]+} $s]
        set first [lindex $toks 0]
        set k [string toupper [string index $first 0]]
        set kw [string tolower $first]
        if {$kw eq ".subckt"} { incr insub }
        if {!$insub} continue   ;# .include, .param, .end ... outside: not the cell's
        if {$kw eq ".ends"} { set insub 0; append out "$s\n"; continue }
        if {$k ni {M X}} { append out "$s\n"; continue }
        set pos {}; set par {}
        for {set i 1} {$i < [llength $toks]} {incr i} {
            if {[lindex $toks [expr {$i+1}]] eq "="} {
                lappend par [string tolower [lindex $toks $i]] [lindex $toks [expr {$i+2}]]
                incr i 2
            } else { lappend pos [lindex $toks $i] }
        }
        if {[llength $pos] != 5} { fail $file $line "$first: expected d g s b MODEL, got '[join $pos]'" }
        if {$k eq "M" && [dict exists $par mult]} { fail $file $line "$first: mult= is no parameter of ngspice's MOSFET (an M card takes m=)" }
        set model [lindex $pos 4]
        if {![dict exists $models [string tolower $model]]} {
            fail $file $line "$first: model '$model' is not one of batik's ([join [dict keys $models] {, }])"
        }
        set r [dict get $models [string tolower $model]]
        if {![dict exists $par w] || ![dict exists $par l]} { fail $file $line "$first: W and L are needed" }
        set w [microns $file $line [dict get $par w]]
        set l [microns $file $line [dict get $par l]]
        set nf 1
        if {[dict exists $par nf]} { set nf [dict get $par nf] }
        if {![string is double -strict $nf] || $nf < 1} { fail $file $line "$first: bad nf '$nf'" }
        if {$w / $nf < [batik::t rows $r narrow_below] - 1e-9} {
            set model [batik::t rows $r narrow_model]
        } else {
            if {[string equal -nocase $model [batik::t rows $r narrow_model]]} {
                fail $file $line "$first: $model is the kit's name for fingers narrower than [batik::t rows $r narrow_below] um, not W=$w nf=$nf"
            }
            set model [batik::t rows $r model]
        }
        set name $first
        if {$k eq "M"} {
            set name X$first
            if {[dict exists $names [string toupper $name]]} { fail $file $line "$first: X$first is taken, cannot rename the M card" }
        }
        set p "W=$w L=$l"
        set mm {}
        foreach {key v} $par {
            switch -- $key {
                w - l {}
                mult - m { lappend mm $v }
                default { append p " $key=$v" }
            }
        }
        if {[llength [lsort -unique $mm]] > 1} { fail $file $line "$first: m and mult disagree ([join $mm { vs }])" }
        if {[llength $mm]} { append p " m=[lindex $mm 0]" }
        append out "$name [join [lrange $pos 0 3]] $model $p\n"
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq "kitform.tcl"} {
    if {[llength $argv] != 2} { puts stderr "usage: kitform.tcl IN.spice OUT.spice"; exit 2 }
    lassign $argv in outf
    if {[catch {
        # written by rename: never over a device or link (/dev/stdout)
        if {[file exists $outf] && [file type $outf] ne "file"} { kitform::fail $outf 0 "not a plain file: not overwritten" }
        if {[catch {open $in} fh]} { kitform::fail $in 0 "cannot read ($fh)" }
        set text [read $fh]; close $fh
        set t [kitform::convert $text $in]
        set tmp $outf.tmp[pid]
        set fh [open $tmp w]; puts -nonewline $fh $t; close $fh
        file rename -force $tmp $outf
    } err]} {
        puts stderr $err
        exit 1
    }
}
