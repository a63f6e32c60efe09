#!/usr/bin/env tclsh
# char/recheck.tcl -- Liberty re-check: for every cell, one timing arc is
# re-simulated at a point between the table indices (slew and load midway
# between index 3 and 4 of 7, or 2 and 3 of 5) and its cell_rise and
# cell_fall must agree with the bilinear interpolation of the Liberty table
# within TOL (default spec/batik.tcl's tol resim, 10 %). All corners run in
# one ngspice session.
#
#   tclsh char/recheck.tcl [-tol 0.10] CORNER=LIBFILE ...
#
# Prints "ok recheck <corner> <cell> ..." or "FAIL recheck <corner> <cell>: ..."
# per cell; exit status 1 if any FAIL.
source [file join [file dirname [info script]] char.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] liberty.tcl]

proc recheck_main {argv} {
    set tol [spec tol resim]
    set libs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-tol"} { set tol [lindex $argv [incr i]]; continue }
        lassign [split $a =] c f
        dict set libs $c $f
    }
    # the tolerance this run judges by (tests/test_spec.sh reads it back)
    puts "# recheck tol $tol"
    set table [read_cell_table]
    set corners [dict keys $libs]
    # pick arc and point per cell and corner from the Liberty under test
    set pick {}
    set cells {}
    foreach c $corners {
        set la [lib_arcs [dict get $libs $c]]
        foreach cell [dict keys $table] {
            if {![dict exists $la batik__$cell]} continue
            set chosen ""
            foreach arc [dict get $la batik__$cell] {
                if {![dict exists $arc tables cell_rise] || ![dict exists $arc tables cell_fall]} continue
                if {[dict get $arc related_pin] eq "CLK"} continue
                set chosen $arc; break
            }
            if {$chosen eq ""} { puts "FAIL recheck $c $cell: no arc with cell_rise and cell_fall"; continue }
            set tb [dict get $chosen tables cell_rise]
            set i1 [dict get $tb index_1]; set i2 [dict get $tb index_2]
            set m [expr {[llength $i1]/2}]
            set x1 [expr {([lindex $i1 $m-1]+[lindex $i1 $m])/2.0}]
            set x2 [expr {([lindex $i2 $m-1]+[lindex $i2 $m])/2.0}]
            set ::IDX_OVERRIDE($cell,$c) [list [list $x1] [list $x2]]
            dict set pick $c $cell [list $chosen $x1 $x2]
            # the states of the arc's group: one bench each (units cell#k)
            set arcs [cell_arcs $cell [dict get $table $cell]]
            foreach g [timing_groups $arcs [dict get $table $cell static_clk]] {
                if {[dict get $g pin] eq [dict get $chosen related_pin] && [dict get $g sense] eq [dict get $chosen timing_sense]
                        && [dict get $g when] eq [dict get $chosen when]} {
                    foreach k [dict get $g members] { if {"$cell#$k" ni $cells} { lappend cells $cell#$k } }
                }
            }
        }
    }
    set out [file join $::ROOT build char recheck]
    file delete -force $out
    file mkdir $out/decks
    write_spiceinit $out/decks
    set ::env(CHAR_NOLEAK) 1
    set deck [write_deck $out/decks r $cells $corners 1 $table]
    set here [pwd]; cd $out/decks
    catch {exec ngspice -b $deck 2>@1} log
    cd $here
    spit $out/decks/r.log $log
    collect $log $cells $corners 1 $table $out/results
    set bad 0
    foreach c $corners {
        foreach cell [dict keys [dict get $pick $c]] {
            lassign [dict get $pick $c $cell] arc x1 x2
            # the Liberty arc is the worst over its states: every state of
            # its (pin, sense) group was re-simulated; take the worst the same way
            set sim ""
            set ra {}
            set members {}
            foreach u $cells {
                if {[unit_cell $u] ne $cell} continue
                set f [file join $out results $c $u.part]
                if {![file exists $f]} continue
                lappend members [llength $ra]
                lappend ra {*}[dict get [slurp $f] arcs]
            }
            if {[llength $ra]} {
                set sim [dict create tables [group_tables $ra [dict create members $members]]]
            }
            set what "[dict get $arc related_pin]->[dict get $arc pin][expr {[dict get $arc when] ne {} ? " when [dict get $arc when]" : {}}] slew [format %.4f $x1] load [format %.5f $x2]"
            if {$sim eq ""} { puts "FAIL recheck $c $cell: arc $what not re-simulated"; incr bad; continue }
            set msg {}
            set fail 0
            foreach tname {cell_rise cell_fall} {
                set s [lindex [dict get $sim tables $tname] 0 0]
                set l [lib_interp [dict get $arc tables $tname] $x1 $x2]
                if {![string is double -strict $s] || $s ne $s || [string match -nocase *nan* $s]} { lappend msg "$tname sim failed"; set fail 1; continue }
                set d [expr {($l-$s)/$s}]
                lappend msg [format "%s sim %.2f ps table %.2f ps (%+.1f%%)" $tname [expr {$s*1000}] [expr {$l*1000}] [expr {$d*100}]]
                if {abs($d) > $tol} { set fail 1 }
            }
            if {$fail} { puts "FAIL recheck $c $cell: $what: [join $msg {; }]"; incr bad
            } else { puts "ok recheck $c $cell $what: [join $msg {; }]" }
        }
    }
    return [expr {$bad ? 1 : 0}]
}
exit [recheck_main $argv]
