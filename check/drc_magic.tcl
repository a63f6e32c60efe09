# check/drc_magic.tcl -- Magic DRC sign-off of cells between kit tap cells and
# in an abutment array, in ONE Magic process.
#
#   BATIK_CELLS="a/x.mag b/y.mag" BATIK_OUT=dir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc check/drc_magic.tcl
#
# For each cell NAME it builds tapwrap_NAME = tap | NAME | tap,
# selfabut_NAME = tap | N N | tap | N FN | tap | FN N | tap (N upright, FN
# mirrored about y) in three rows (the middle one upright, the ones above and
# below it mirrored about x, sharing VPWR and VGND), and one cell
# abut_array in which every cell stands beside itself and beside every other
# cell (all ordered pairs), each row segment once upright and once mirrored
# about x (sharing the VPWR rail), with kit tap cells at the row ends and at
# most TAPMAX um of cells between taps.  DRC style drc(full), judged from
# `drc listall why` (never `drc count`).  Prints
#   DRC NAME N  [rule x count; ...]       per wrapper (NAME = cell name)
#   DRC selfabut:NAME N  [...]            NAME beside itself and its mirror
#   DRC abut_array N  [...]               the array
#   DRC abut_array:NAME N                 array errors touching NAME's instances
# and writes BATIK_OUT/checks.gds (top cell BATIK_TOP, default batik_checks,
# holding every wrapper and the array) plus BATIK_OUT/checks_map.tsv
# (wrapper/instance boxes in top-cell microns, used by drc_klayout.sh).
# Exit: a line "DRCDONE" at the end; any Tcl error prints "DRCERROR msg".

set here [file dirname [file normalize [info script]]]
source [file join $here .. batik template.tcl]

proc env {k d} { expr {[info exists ::env($k)] && $::env($k) ne "" ? $::env($k) : $d} }
set cells  [env BATIK_CELLS ""]
set wraponly [env BATIK_WRAPONLY ""]  ;# more cells: wrapped and checked, kept out of the array
set outdir [file normalize [env BATIK_OUT [pwd]]]
set top    [env BATIK_TOP batik_checks]
set TAPMAX [env BATIK_TAPMAX 14.0]    ;# um of cells between two taps (LU.2/3: < 15 um to a tap)
set ROWMAX [env BATIK_ROWMAX 60.0]    ;# um, soft row length in the array
file mkdir $outdir

proc main {} {
    global cells wraponly outdir top TAPMAX ROWMAX
    set tap [batik::t pdk tap_cell]
    set kitmag [file join [file dirname [file dirname [batik::pdkfile hd_gds]]] mag]
    addpath $kitmag
    drc off
    # internal units per micron
    load __units
    box 0um 0um 1um 1um
    set ::ipu [lindex [box values] 2]
    set H [expr {round([batik::t height] * $::ipu)}]

    # --- load cells
    set names {}; set arrnames {}
    foreach f [concat $cells $wraponly] {
        set f [file normalize $f]
        set n [file rootname [file tail $f]]
        addpath [file dirname $f]
        load $n
        set bb [property FIXED_BBOX]
        if {$bb eq ""} {
            select top cell; set bb [box values]
        }
        set ::W($n) [expr {[lindex $bb 2] - [lindex $bb 0]}]
        set ::X0($n) [lindex $bb 0]
        lappend names $n
        if {[lsearch -exact $wraponly $f] < 0 && [lsearch -exact [lmap w $wraponly {file normalize $w}] $f] < 0} {
            lappend arrnames $n
        }
    }
    load $tap
    set bb [property FIXED_BBOX]
    set ::W($tap) [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set ::X0($tap) 0

    set map [open [file join $outdir checks_map.tsv] w]
    set topy 0
    set gap [expr {4 * $H}]
    set placed {}

    # --- wrappers
    foreach n $names {
        set w tapwrap_$n
        load $w
        set x 0
        foreach c [list $tap $n $tap] {
            bplace $c $x 0 0
            incr x $::W($c)
        }
        lappend placed [list $w 0 $topy]
        puts $map "wrap\t$n\t[um 0]\t[um $topy]\t[um $x]\t[um [expr {$topy + $H}]]"
        incr topy [expr {$H + $gap}]
    }

    # --- each cell beside itself and beside its mirror image, in three rows
    # (upright; mirrored about x above it, sharing VPWR; and below it,
    # sharing VGND), as a placer may set it: a poly or a well too close to
    # a side shows here even when the cell is clean alone
    foreach n $names {
        set w selfabut_$n
        load $w
        set x 0
        foreach {c o} [list $tap N $n N $n N $tap N $n N $n FN $tap N $n FN $n N $tap N] {
            foreach {yr flip} [list 0 0 $H 1 [expr {-$H}] 1] {
                oplace $c $x $o $flip $yr $H
            }
            incr x $::W($c)
        }
        lappend placed [list $w 0 [expr {$topy + $H}]]
        puts $map "self\t$n\t[um 0]\t[um $topy]\t[um $x]\t[um [expr {$topy + 3*$H}]]"
        incr topy [expr {3*$H + $gap}]
    }

    # --- abutment array
    set arr {}
    if {[llength $arrnames] > 0} {
        load abut_array
        set seq [euler [llength $arrnames]]
        set tapmax [expr {round($TAPMAX * $::ipu)}]
        set rowmax [expr {round($ROWMAX * $::ipu)}]
        # rows: list of lists of cell names (taps included)
        set rows {}
        set row [list $tap]; set rw 0; set seg 0; set prev ""
        foreach i $seq {
            set c [lindex $arrnames $i]
            if {$seg > 0 && $seg + $::W($c) > $tapmax} {
                # break here; repeat the previous cell so the pair prev|c still abuts
                lappend row $tap
                if {$rw >= $rowmax} {
                    lappend rows $row
                    set row [list $tap]; set rw 0
                }
                set seg 0
                if {$prev ne "" && $::W($prev) + $::W($c) <= $tapmax} {
                    lappend row $prev; incr seg $::W($prev); incr rw $::W($prev)
                }
            }
            lappend row $c; incr seg $::W($c); incr rw $::W($c); set prev $c
        }
        lappend row $tap
        lappend rows $row
        # each row twice: upright at 2kH, mirrored above it (shares VPWR)
        set k 0
        foreach row $rows {
            foreach flip {0 1} {
                set x 0
                set y0 [expr {(2*$k + $flip) * $H}]
                foreach c $row {
                    if {$flip} { bplace $c $x 1 [expr {$y0 + $H}] } else { bplace $c $x 0 $y0 }
                    if {$c ne $tap} {
                        lappend arr [list $c $x $y0 [expr {$x + $::W($c)}] [expr {$y0 + $H}]]
                        puts $map "arr\t$c\t[um $x]\t[um [expr {$topy + $y0}]]\t[um [expr {$x + $::W($c)}]]\t[um [expr {$topy + $y0 + $H}]]"
                    }
                    incr x $::W($c)
                }
            }
            incr k
        }
        lappend placed [list abut_array 0 $topy]
        puts $map "array\tabut_array\t0\t[um $topy]\t-\t-"
    }
    close $map

    # --- DRC
    drc on
    drc style drc(full)
    foreach n $names {
        set errs [rundrc tapwrap_$n]
        report $n $errs
        report selfabut:$n [rundrc selfabut_$n]
    }
    if {[llength $arrnames] > 0} {
        set errs [rundrc abut_array]
        report abut_array $errs
        # attribute array errors to the instances they touch
        foreach n $arrnames { set per($n) 0 }
        foreach {why boxes} $errs {
            foreach b $boxes {
                set hit {}
                foreach a $arr {
                    lassign $a c x0 y0 x1 y1
                    if {[lindex $b 0] <= $x1 && [lindex $b 2] >= $x0 &&
                        [lindex $b 1] <= $y1 && [lindex $b 3] >= $y0} { lappend hit $c }
                }
                foreach c [lsort -unique $hit] { incr per($c) }
            }
        }
        foreach n $arrnames { puts "DRC abut_array:$n $per($n)" }
    }
    drc off

    # --- one GDS holding all wrappers and the array
    load $top
    foreach p $placed {
        lassign $p c x y
        box 0 0 0 0
        getcell $c child 0 0 parent [um $x]um [um $y]um
    }
    select top cell
    # Write each cell's own shapes only, as a P&R GDS merge does: Magic's
    # hierarchical interaction output would add implant slivers in the parent
    # that no merged block contains.
    cif *hier write disable
    cif *array write disable
    gds write [file join $outdir checks.gds]
    puts "DRCGDS [file join $outdir checks.gds] $top"
}

proc um {i} { format %.4f [expr {double($i) / $::ipu}] }

# bplace CELL at x (internal units, cell's FIXED_BBOX left edge) with the cell
# origin at parent y; flip=1 mirrors about x (origin maps to y, cell hangs below).
proc bplace {c x flip y} {
    box 0 0 0 0
    set ox [expr {$x - $::X0($c)}]
    if {$flip} {
        getcell $c v child 0 0 parent [um $ox]um [um $y]um
    } else {
        getcell $c child 0 0 parent [um $ox]um [um $y]um
    }
}

# oplace CELL at x (internal units, FIXED_BBOX left edge) in the row whose
# bottom is at parent y (H high): O = N upright or FN mirrored about y (the
# cell's right side on the left); FLIP 1 mirrors the row about x as well.
proc oplace {c x o flip y H} {
    box 0 0 0 0
    if {$o eq "N"} {
        set ox [expr {$x - $::X0($c)}]
        set or [expr {$flip ? "v" : ""}]
    } else {
        set ox [expr {$x + $::X0($c) + $::W($c)}]
        set or [expr {$flip ? "180" : "h"}]
    }
    set oy [expr {$flip ? $y + $H : $y}]
    getcell $c {*}$or child 0 0 parent [um $ox]um [um $oy]um
}

# Euler circuit through every ordered pair (i,j), loops included, of n nodes:
# returns a node sequence of length n*n+1 in which every (i,j) appears adjacent.
proc euler {n} {
    for {set i 0} {$i < $n} {incr i} {
        set out($i) {}
        for {set j [expr {$n-1}]} {$j >= 0} {incr j -1} { lappend out($i) $j }
    }
    set stack [list 0]; set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $out($v)]} {
            set u [lindex $out($v) end]
            set out($v) [lrange $out($v) 0 end-1]
            lappend stack $u
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

proc rundrc {c} {
    load $c
    select top cell
    drc check
    drc catchup
    return [drc listall why]
}

proc report {name errs} {
    set total 0; set desc {}
    foreach {why boxes} $errs {
        set k [llength $boxes]
        incr total $k
        lappend desc "$why x$k"
    }
    if {$total} {
        puts "DRC $name $total [join $desc {; }]"
    } else {
        puts "DRC $name 0"
    }
}

if {[catch main err]} {
    puts "DRCERROR $err"
    puts $::errorInfo
}
puts DRCDONE
quit -noprompt
