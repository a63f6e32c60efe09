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
# (With KEEPSHARE 0 the finger count is left even: a device's fingers
# stay side by side under one pad run and the sharing becomes a break.)
# The two devices of a paired column are split into the same number of
# columns when the narrower row can afford it (w/k >= row wmin); otherwise
# the row with fewer fingers leaves its trailing columns empty.
# Finger widths lie on the template `device wgrid` and sum to the written W.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::fold::array {} ::tcl_array }
namespace eval batik::fold {
    namespace export fold prefold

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

    # prefold NETLIST -> NETLIST with every device wider than its row's hmax
    # (or written with nf/m > 1) split into k = max(nf*m, ceil(w*m / hmax))
    # parallel devices NAME_f1..NAME_fk of equal width (on wgrid, summing to
    # the written total), so that the ordering places the fingers itself:
    # it may then share a finger's ends with either neighbour, where folding
    # after ordering must add a finger to keep the sharing (2 -> 3)
    proc prefold {netlist} {
        set out {}
        foreach d [dict get $netlist devices] {
            set r [dict get $d type]
            if {$r ni {p n}} { lappend out $d; continue }
            # (as a real: W=1 with m=1 would else divide as integers below)
            set wt [expr {double([dict get $d w]) * [dict get $d m]}]
            set k [ceildiv $wt [batik::t rows $r hmax]]
            set nf [expr {[dict get $d nf] * [dict get $d m]}]
            # a split the schematic did not ask for keeps each finger at the
            # periphery width rule: a narrower finger would extract under the
            # kit's narrow name (rows R narrow_below) and no longer match the
            # device as written (nFETs of 0.66-0.83 um: one finger is taller
            # than the row, two are narrower than 0.42)
            if {$k > $nf && $wt / $k < [fwmin $r] - 1e-9} {
                return -code error -errorcode {BATIK INPUT} \
                    "[dict get $netlist file]:[dict get $d line]: [dict get $d name]: W=[dict get $d w] fits the row ([batik::t rows $r hmax] um) only as $k fingers of [format %.3g [expr {$wt / $k}]] um, below [fwmin $r] um; write nf=$k to ask for such fingers (the kit names them [batik::t rows $r narrow_model]), or W <= [batik::t rows $r hmax] or >= [expr {$k * [fwmin $r]}]"
            }
            if {$nf > $k} { set k $nf }
            if {$k == 1} { dict set d w $wt; dict set d m 1; dict set d nf 1; lappend out $d; continue }
            set i 0
            foreach w [split_w $wt $k] {
                set f $d
                dict set f name "[dict get $d name]_f[incr i]"
                dict set f w $w; dict set f m 1; dict set f nf 1
                lappend out $f
            }
        }
        dict set netlist unfolded $netlist
        dict set netlist devices $out
        return $netlist
    }

    # nextdev COLS I ROW -> the slot of ROW in the first column after I that has one
    proc nextdev {cols i r} {
        for {set j [expr {$i + 1}]} {$j < [llength $cols]} {incr j} {
            set s [dict get [lindex $cols $j] $r]
            if {$s ne ""} { return $s }
        }
        return ""
    }

    proc fold {netlist order {keepshare 1}} {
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
                # (as a real: W=1 with m=1 would else divide as integers below)
            set wt [expr {double([dict get $d w]) * [dict get $d m]}]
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
                if {$keepshare && $kk > 1 && $kk % 2 == 0 && [dict exists $share $r,$i]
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
                    # an even finger count ends on the net it starts with:
                    # without KEEPSHARE take as that outer net the one the
                    # row's previous device ends on, else one the next
                    # device can start with (fingers side by side, as hd)
                    if {!$keepshare && $kk % 2 == 0} {
                        set pe [expr {[info exists lastend($r)] ? $lastend($r) : ""}]
                        set nx [nextdev $cols $i $r]
                        if {[string equal -nocase $pe $R] || (![string equal -nocase $pe $L]
                                && $nx ne "" && [lsearch -nocase [list [dict get $nx left] [dict get $nx right]] $R] >= 0
                                && [lsearch -nocase [list [dict get $nx left] [dict get $nx right]] $L] < 0)} {
                            set t $L; set L $R; set R $t
                        }
                    }
                    for {set f 0} {$f < $kk} {incr f} {
                        if {$f % 2 == 0} { set a $L; set b $R } else { set a $R; set b $L }
                        lappend list [dict create dev [dict get $s dev] left $a right $b w [lindex $ws $f]]
                    }
                }
                if {[llength $list]} { set lastend($r) [dict get [lindex $list end] right] }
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
