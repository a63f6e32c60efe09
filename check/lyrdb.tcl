# check/lyrdb.tcl -- count a KLayout DRC report (lyrdb XML) per rule and per
# checked cell.  tclsh check/lyrdb.tcl REPORT.lyrdb MAP.tsv
#
# MAP.tsv is written by check/drc_magic.tcl: lines
#   wrap  NAME x0 y0 x1 y1        tapwrap_NAME in top-cell microns
#   self  NAME x0 y0 x1 y1        selfabut_NAME (beside itself and its mirror)
#   arr   NAME x0 y0 x1 y1        one instance of NAME in the abutment array
#   array abut_array 0 Y - -      the array's origin in the top cell
# The kit deck runs in deep mode: an item's <cell> is the cell the error was
# found in and its coordinates are in that cell.  Items in NAME or
# tapwrap_NAME count for NAME, items in selfabut_NAME for selfabut:NAME; items in abut_array (or the top cell) count for
# the array and for every instance they touch.
# Prints  KLAYOUT NAME N [rule xK; ...]  per wrapper, KLAYOUT selfabut:NAME N ...,  KLAYOUT abut_array N ...,
# KLAYOUT abut_array:NAME N,  KLAYOUT UNMAPPED N (errors placed on no
# checked cell, e.g. inside a kit tap), KLAYOUT TOTAL N.  Exit 0 if TOTAL is 0, else 1.

lassign $argv rdb mapf
set fh [open $rdb]; set xml [read $fh]; close $fh
set fh [open $mapf]; set maptxt [read $fh]; close $fh

set names {}; set arr {}; set wraps {}; set selfs {}; set ay 0
foreach line [split $maptxt \n] {
    set f [split $line \t]
    switch -- [lindex $f 0] {
        wrap  { lappend names [lindex $f 1]; lappend wraps [lrange $f 1 5] }
        self  { lappend selfs [lrange $f 1 5] }
        arr   { lappend arr [lrange $f 1 5] }
        array { set ay [lindex $f 3] }
    }
}
foreach n $names { set cnt($n) 0; set why($n) {}; set acnt($n) 0 }
foreach s $selfs { set cnt(selfabut:[lindex $s 0]) 0; set why(selfabut:[lindex $s 0]) {} }
set cnt(abut_array) 0; set why(abut_array) {}
set total 0; set unmapped 0

proc unq {s} { string map {&apos; ' &quot; \" &lt; < &gt; > &amp; &} [string trim $s '] }
proc bbox {v} {
    set xs {}; set ys {}
    foreach {- x y} [regexp -all -inline {(-?[0-9.eE+-]+),(-?[0-9.eE+-]+)} $v] {
        lappend xs $x; lappend ys $y
    }
    if {![llength $xs]} { return {} }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
         [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}
proc touching {b boxes dy} {
    set hit {}
    lassign $b x0 y0 x1 y1
    foreach a $boxes {
        lassign $a n a0 b0 a1 b1
        set b0 [expr {$b0 - $dy}]; set b1 [expr {$b1 - $dy}]
        if {$x0 <= $a1 && $x1 >= $a0 && $y0 <= $b1 && $y1 >= $b0} { lappend hit $n }
    }
    lsort -unique $hit
}
proc add {n rule k} {
    global cnt why
    incr cnt($n) $k
    if {[dict exists $why($n) $rule]} { dict incr why($n) $rule $k } else { dict set why($n) $rule $k }
}

set itemsxml ""
regexp {<items>(.*)</items>} $xml -> itemsxml
foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $itemsxml] {
    set rule ?; set cell ?; set mult 1; set v ""
    regexp {<category>(.*?)</category>} $body -> rule
    regexp {<cell>(.*?)</cell>} $body -> cell
    regexp {<multiplicity>(\d+)</multiplicity>} $body -> mult
    regexp {<value>(.*?)</value>} $body -> v
    set rule [unq $rule]; set cell [unq $cell]
    regsub {:.*$} $cell {} cell           ;# variant suffix
    incr total $mult
    set base [regsub {^tapwrap_} $cell {}]
    if {$base in $names} {
        add $base $rule $mult
    } elseif {[regsub {^selfabut_} $cell {} sb] && [lsearch -index 0 $selfs $sb] >= 0} {
        add selfabut:$sb $rule $mult
    } elseif {$cell eq "abut_array"} {
        add abut_array $rule $mult
        foreach n [touching [bbox $v] $arr $ay] { incr acnt($n) $mult }
    } else {
        # top cell or a kit cell: place by top-cell coordinates
        set b [bbox $v]
        set hit [touching $b $wraps 0]
        foreach n $hit { add $n $rule $mult }
        set sh [touching $b $selfs 0]
        foreach n $sh { add selfabut:$n $rule $mult }
        lappend hit {*}$sh
        set ah [touching $b $arr 0]
        if {[llength $ah]} { add abut_array $rule $mult }
        foreach n $ah { incr acnt($n) $mult }
        if {![llength $hit] && ![llength $ah]} { incr unmapped $mult; puts "KLAYOUT unmapped $cell $rule $v" }
    }
}

proc line {n} {
    global cnt why
    set d {}
    dict for {r k} $why($n) { lappend d "$r x$k" }
    puts [string trimright "KLAYOUT $n $cnt($n) [join $d {; }]"]
}
foreach n $names { line $n }
foreach s $selfs { line selfabut:[lindex $s 0] }
if {[llength $arr]} {
    line abut_array
    foreach n $names {
        if {[lsearch -index 0 $arr $n] >= 0} { puts "KLAYOUT abut_array:$n $acnt($n)" }
    }
}
puts "KLAYOUT UNMAPPED $unmapped"
puts "KLAYOUT TOTAL $total"
exit [expr {$total ? 1 : 0}]
