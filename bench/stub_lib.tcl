# bench/stub_lib.tcl -- stand-in Liberty groups for cells not yet in the library.
#   tclsh bench/stub_lib.tcl LIB.lib hd_neighbours.tsv CELLS.lef OUT.lib CELL...
# For each CELL, the donor is the library cell with the same function and
# static clock level in hd_neighbours.tsv (the same drive preferred); its cell
# group is copied under the new name with the area of CELL's LEF SIZE.
# For placement and routing only: OpenROAD needs a Liberty cell per master.
# lef_size: the MACRO's own SIZE (a whole-file non-greedy pattern read the
# height as "2", the Liberty area bug of issue 15)
source [file join [file dirname [info script]] .. char liberty.tcl]
lassign $argv libf tsv leff outf
set cells [lrange $argv 4 end]
set lib [slurp $libf]
set info {}
foreach line [lrange [split [string trim [slurp $tsv]] \n] 1 end] {
    set f [split $line \t]
    dict set info [lindex $f 0] [list [lindex $f 2] [lindex $f 3]]
}
# the cell groups of the library: name -> text (brace-matched)
proc groups {lib} {
    set r {}
    set i 0
    while {[regexp -start $i -indices {\n(\s*)cell \("([^"]+)"\) \{} $lib m - nm]} {
        set name [string range $lib {*}$nm]
        set s [expr {[lindex $m 0] + 1}]
        set depth 0
        for {set j [string first "\{" $lib $s]} {$j < [string length $lib]} {incr j} {
            set ch [string index $lib $j]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
        }
        dict set r $name [string range $lib $s $j]
        set i $j
    }
    return $r
}
set g [groups $lib]
regexp -indices {\n\s*cell \(} $lib first
set head [string range $lib 0 [expr {[lindex $first 0] - 1}]]
regsub {library \("([^"]+)"\)} $head {library ("batik_bench_stub")} head
set out "/* stand-in cell groups written by bench/stub_lib.tcl for placement only */\n$head\n"
foreach c $cells {
    if {![dict exists $info $c]} { puts stderr "$c: not in $tsv"; exit 1 }
    set want [dict get $info $c]
    set drive [lindex [split $c _] end]
    set donor ""
    dict for {d -} $g {
        set dc [regsub {^batik__} $d {}]
        if {![dict exists $info $dc] || [dict get $info $dc] ne $want} continue
        if {$donor eq "" || [lindex [split $dc _] end] eq $drive} { set donor $d }
    }
    if {$donor eq ""} { puts stderr "$c: no library cell with function $want"; exit 1 }
    if {[catch {lef_size $leff $c} wh]} { puts stderr "$c: $wh"; exit 1 }
    lassign $wh w h
    set t [dict get $g $donor]
    set t [string map [list "\"$donor\"" "\"batik__$c\""] $t]
    regsub {area : [0-9.]+;} $t "area : [format %.4f [expr {$w*$h}]];" t
    append out "$t /* stand-in: timing of $donor */\n"
    puts "STUB batik__$c from $donor"
}
append out "}\n"
set fh [open $outf w]; puts -nonewline $fh $out; close $fh
