# batik/fold.tcl -- folding of wide devices into fingers.
#
#   batik::fold::fold NETLIST ORDER -> list of finger columns, left to right
#
# FCOL = dict gate NET p FIN n FIN          (one poly column each)
# FIN  = {} or dict dev NAME left NET right NET w W(um)
#
# A device wider than its row's `rows <r> hmax` (or written with nf > 1) is
# split into k fingers, k = max(nf, ceil(w / hmax)); fingers alternate
# left/right so consecutive fingers share diffusion.  When the device shares
# diffusion with its right neighbour in the ordering and k is even (which
# would end on the wrong net), k is raised by one so the sharing is kept.
# The two devices of a paired column are split into the same number of
# columns when the narrower row can afford it (w/k >= row wmin); otherwise
# the row with fewer fingers leaves its trailing columns empty.
# Finger widths lie on the template `device wgrid` and sum to the written W.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::fold::array {} ::tcl_array }
namespace eval batik::fold {
    namespace export fold

    # narrowest finger: the row minimum, but not below the periphery
    # transistor width rule (device fin_wmin) for a device that is split
    proc fwmin {r} { expr {max([batik::t rows $r wmin], [batik::t device fin_wmin])} }

    proc ceildiv {a b} {
        # integer ceil of a/b for positive reals, robust to float noise
        set q [expr {$a / double($b)}]
        set c [expr {int(ceil($q - 1e-9))}]
        if {$c < 1} { set c 1 }
        return $c
    }

    # widths W K -> list of K widths on wgrid summing to W
    proc split_w {w k} {
        set g [batik::t device wgrid]
        set tot [expr {int(round($w / $g))}]
        set base [expr {$tot / $k}]
        set rem [expr {$tot - $base * $k}]
        set out {}
        for {set i 0} {$i < $k} {incr i} {
            set n [expr {$base + ($i < $rem ? 1 : 0)}]
            lappend out [expr {$n * $g}]
        }
        return $out
    }

    proc fold {netlist order} {
        set devs [dict create]
        foreach d [dict get $netlist devices] { dict set devs [dict get $d name] $d }
        set cols [dict get $order columns]
        set ncol [llength $cols]
        # right-neighbour sharing per row
        set share [dict create]
        foreach r {p n} {
            set prev {}
            for {set i 0} {$i < $ncol} {incr i} {
                set s [dict get [lindex $cols $i] $r]
                if {$s eq ""} continue
                if {$prev ne ""} {
                    set ps [dict get [lindex $cols $prev] $r]
                    if {[string equal -nocase [dict get $ps right] [dict get $s left]]} {
                        dict set share $r,$prev 1
                    }
                }
                set prev $i
            }
        }
        set out {}
        for {set i 0} {$i < $ncol} {incr i} {
            set c [lindex $cols $i]
            set k [dict create p 0 n 0]
            set w [dict create]
            foreach r {p n} {
                set s [dict get $c $r]
                if {$s eq ""} continue
                set d [dict get $devs [dict get $s dev]]
                set wt [expr {[dict get $d w] * [dict get $d m]}]
                set nf [expr {[dict get $d nf] * [dict get $d m]}]
                set kk [ceildiv $wt [batik::t rows $r hmax]]
                if {$nf > $kk} { set kk $nf }
                dict set k $r $kk
                dict set w $r $wt
            }
            # match finger counts of a pair where the narrower row can
            set kmax [expr {max([dict get $k p], [dict get $k n])}]
            foreach r {p n} {
                set kk [dict get $k $r]
                if {$kk == 0 || $kk == $kmax} continue
                if {[dict get $w $r] / double($kmax) >= [fwmin $r] - 1e-9} {
                    dict set k $r $kmax
                }
            }
            # parity: keep right-hand sharing
            foreach r {p n} {
                set kk [dict get $k $r]
                if {$kk > 1 && $kk % 2 == 0 && [dict exists $share $r,$i]
                    && [dict get $w $r] / double($kk + 1) >= [fwmin $r] - 1e-9} {
                    dict set k $r [incr kk]
                }
            }
            set kmax [expr {max([dict get $k p], [dict get $k n])}]
            set fins [dict create p {} n {}]
            foreach r {p n} {
                set s [dict get $c $r]
                set kk [dict get $k $r]
                set list {}
                if {$kk > 0} {
                    set ws [split_w [dict get $w $r] $kk]
                    set L [dict get $s left]; set R [dict get $s right]
                    for {set f 0} {$f < $kk} {incr f} {
                        if {$f % 2 == 0} { set a $L; set b $R } else { set a $R; set b $L }
                        lappend list [dict create dev [dict get $s dev] left $a right $b w [lindex $ws $f]]
                    }
                }
                while {[llength $list] < $kmax} { lappend list {} }
                dict set fins $r $list
            }
            for {set f 0} {$f < $kmax} {incr f} {
                lappend out [dict create gate [dict get $c gate] \
                    p [lindex [dict get $fins p] $f] n [lindex [dict get $fins n] $f]]
            }
        }
        return $out
    }
}
