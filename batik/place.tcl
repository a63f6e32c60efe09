# batik/place.tcl -- x positions of poly columns and contacts, and the fixed
# geometry of the devices (diffusion, gates, contacts, rails).
#
#   batik::place::place NETLIST FCOLS ?SPREAD? ?EXTRA? -> placement dict
#
# All coordinates are integers in Magic internal units (template `grid`).
# Placement dict:
#   W H            cell width / height
#   gx             list of gate x (one per finger column)
#   shapes         list of {LAYER X1 Y1 X2 Y2 NET}; LAYER is a Magic type
#                  (ndiff pdiff nfet pfethvt poly ndiffc pdiffc li mcon metal1)
#   terms          list of {NET KIND LAYER X1 Y1 X2 Y2}: KIND contact|gate|rail;
#                  router terminal nodes lie inside the rect on LAYER
#   railed         list of contact terms already tied to their rail
#   ports          signal ports (case as written)
# SPREAD (um) is added to every gate gap; EXTRA whole sites are added to W.
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::place::array {} ::tcl_array }
namespace eval batik::place {
    namespace export place u K

    proc u {um} { expr {int(round($um / [batik::t grid]))} }

    # K -> dict of derived constants in internal units (cached)
    variable Kc {}
    proc K {} {
        variable Kc
        if {$Kc ne ""} { return $Kc }
        set r [batik::t rules]
        foreach k [dict keys $r] { dict set Kc $k [u [dict get $r $k]] }
        dict set Kc H     [u [batik::t height]]
        dict set Kc site  [u [batik::t site]]
        dict set Kc l     [u [batik::t device l]]
        dict set Kc hl    [expr {[u [batik::t device l]] / 2}]
        dict set Kc ny0   [u [batik::t rows n y0]]
        dict set Kc py1   [u [batik::t rows p y1]]
        dict set Kc npc0  [u [batik::t edges npc_y0]]
        dict set Kc npc1  [u [batik::t edges npc_y1]]
        dict set Kc pcy   [expr {([u [batik::t edges npc_y0]] + [u [batik::t edges npc_y1]]) / 2}]
        dict set Kc lih   [u [batik::t rail li_half]]
        dict set Kc m1h   [expr {[u [batik::t rail met1_width]] / 2}]
        dict set Kc dend  [u [batik::t layout diff_end]]
        dict set Kc uext  [u [batik::t layout unpaired_ext]]
        foreach k {diff poly li met1} { dict set Kc m_$k [u [batik::t margin $k]] }
        return $Kc
    }

    proc sup {r} { expr {$r eq "n" ? "VGND" : "VPWR"} }

    proc place {netlist fcols {spread 0} {extra 0}} {
        set k [K]
        dict with k {}
        set spreadu [u $spread]
        set ncol [llength $fcols]
        set power [batik::t power_pins]
        set ports {}
        foreach p [dict get $netlist ports] {
            if {[string toupper $p] ni $power} { lappend ports $p }
        }
        # ---- rows: device sequences and sharing
        set cnt [dict create]
        proc ::batik::place::inc {dn net} { upvar $dn d; dict incr d [string toupper $net] }
        foreach p $ports { inc cnt $p }
        inc cnt VPWR; inc cnt VGND
        set gatenets {}
        foreach c $fcols { lappend gatenets [string toupper [dict get $c gate]] }
        foreach g [lsort -unique $gatenets] { inc cnt $g }
        foreach r {p n} {
            set seq($r) {}
            for {set i 0} {$i < $ncol} {incr i} {
                set f [dict get [lindex $fcols $i] $r]
                if {$f ne ""} { lappend seq($r) [list $i $f] }
            }
            set sh($r) {}
            set prev {}
            foreach e $seq($r) {
                lassign $e i f
                if {$prev eq ""} {
                    inc cnt [dict get $f left]
                } else {
                    lassign $prev pi pf
                    set s [expr {$i == $pi + 1 && [string equal -nocase [dict get $pf right] [dict get $f left]]}]
                    lappend sh($r) $s
                    if {$s} { inc cnt [dict get $f left] } else {
                        inc cnt [dict get $pf right]; inc cnt [dict get $f left]
                    }
                }
                set prev $e
            }
            if {$prev ne ""} { inc cnt [dict get [lindex $prev 1] right] }
        }
        # ---- gate x positions
        set leftc [expr {$m_diff + $dend + $hl}]
        set brk   [expr {2 * ($hl + $dend) + $diff_space}]
        set cpitch [expr {$l + 2 * $licon_gate_sp + $licon}]
        set upitch [expr {$l + $poly_space}]
        # pad chain: every gate gets a polycont pad in the npc row at most
        # padshift off its stripe (the pad still covers the stripe); pads of
        # different nets keep padpitch (pad width + poly spacing).
        set padhalf [expr {$licon / 2 + $poly_enc_pcon}]
        set padshift [expr {$padhalf - $hl}]
        set padpitch [expr {2 * $padhalf + $poly_space}]
        set gx {}; set px {}
        set need [dict create]      ;# "r,k" -> junction needs contact
        for {set i 0} {$i < $ncol} {incr i} {
            set x [expr {$i == 0 ? $leftc : [lindex $gx end] + $upitch}]
            foreach r {p n} {
                set j 0
                foreach e $seq($r) {
                    if {[lindex $e 0] == $i} break
                    incr j
                }
                if {$j >= [llength $seq($r)]} continue
                if {$j == 0} {
                    set x [expr {max($x, $leftc)}]
                } else {
                    set pi [lindex $seq($r) [expr {$j-1}] 0]
                    set pxg [lindex $gx $pi]
                    if {[lindex $sh($r) [expr {$j-1}]]} {
                        set net [string toupper [dict get [lindex $seq($r) $j 1] left]]
                        set nc [expr {[dict get $cnt $net] > 1}]
                        dict set need $r,$j $nc
                        set d [expr {$nc ? $cpitch + $spreadu : $upitch}]
                        # unequal heights: the taller device's diffusion steps
                        # up poly_diff_sp past the shorter gate and must still
                        # extend diff_ext beyond its own gate (poly.7)
                        set wa [dict get [lindex $seq($r) [expr {$j-1}] 1] w]
                        set wb [dict get [lindex $seq($r) $j 1] w]
                        if {$wa != $wb} {
                            set d [expr {max($d, $l + $poly_diff_sp + $diff_ext)}]
                        }
                    } else {
                        set d [expr {$brk + $spreadu}]
                    }
                    set x [expr {max($x, $pxg + $d)}]
                }
            }
            if {$i == 0} {
                set p [expr {max($x - $padshift, $m_poly + $padhalf)}]
            } else {
                set same [string equal [lindex $gatenets $i] [lindex $gatenets [expr {$i-1}]]]
                set p [expr {$same ? $x : max($x - $padshift, [lindex $px end] + $padpitch)}]
            }
            if {$p > $x + $padshift} { set x [expr {$p - $padshift}] }
            lappend gx $x
            lappend px $p
        }
        set used [expr {[lindex $gx end] + $leftc}]
        set W [expr {(($used + $site - 1) / $site + $extra) * $site}]
        set shift [expr {($W - $used) / 2}]
        set gx [lmap x $gx {expr {$x + $shift}}]
        set px [lmap x $px {expr {$x + $shift}}]

        # ---- geometry
        set shapes {}
        set terms {}
        set railed {}
        # rails
        lappend shapes [list li 0 [expr {-$lih}] $W $lih VGND] [list li 0 [expr {$H-$lih}] $W [expr {$H+$lih}] VPWR]
        lappend shapes [list metal1 0 [expr {-$m1h}] $W $m1h VGND] [list metal1 0 [expr {$H-$m1h}] $W [expr {$H+$m1h}] VPWR]
        set hc [expr {$mcon / 2}]
        for {set x [u [batik::t layout rail_mcon_x0]]} {$x + $hc <= $W} {incr x [u [batik::t layout rail_mcon_pitch]]} {
            lappend shapes [list mcon [expr {$x-$hc}] [expr {-$hc}] [expr {$x+$hc}] $hc VGND]
            lappend shapes [list mcon [expr {$x-$hc}] [expr {$H-$hc}] [expr {$x+$hc}] [expr {$H+$hc}] VPWR]
        }
        lappend terms [list VGND rail li 0 [expr {-$lih}] $W $lih]
        lappend terms [list VPWR rail li 0 [expr {$H-$lih}] $W [expr {$H+$lih}]]

        set pcli0 [expr {$pcy - $licon/2 - $li_enc_licon_1d}]
        set pcli1 [expr {$pcy + $licon/2 + $li_enc_licon_1d}]
        foreach r {n p} {
            set diff [expr {$r eq "n" ? "ndiff" : "pdiff"}]
            set dev  [batik::t rows $r magic]
            set ctype [batik::t rows $r diffc]
            set n [llength $seq($r)]
            # y range of a device of height h
            for {set j 0} {$j < $n} {incr j} {
                lassign [lindex $seq($r) $j] i f
                set h [u [dict get $f w]]
                set x [lindex $gx $i]
                set Y0($j) [expr {$r eq "n" ? $ny0 : $py1 - $h}]
                set Y1($j) [expr {$r eq "n" ? $ny0 + $h : $py1}]
                set X($j) $x
                set Hh($j) $h
                lappend shapes [list $dev [expr {$x-$hl}] $Y0($j) [expr {$x+$hl}] $Y1($j) *]
            }
            # regions: list of {x1 x2 j(height source) net contact?}
            for {set j 0} {$j < $n} {incr j} {
                set f [lindex $seq($r) $j 1]
                set x $X($j)
                set first [expr {$j == 0 || ![lindex $sh($r) [expr {$j-1}]]}]
                set last  [expr {$j == $n-1 || ![lindex $sh($r) $j]}]
                if {$first} {
                    lappend shapes [list $diff [expr {$x-$hl-$dend}] $Y0($j) [expr {$x-$hl}] $Y1($j) *]
                    contact [dict get $f left] [expr {$x-$hl-$licon_gate_sp-$licon/2}] $Y0($j) $Y1($j) $r $ctype
                }
                if {$last} {
                    lappend shapes [list $diff [expr {$x+$hl}] $Y0($j) [expr {$x+$hl+$dend}] $Y1($j) *]
                    contact [dict get $f right] [expr {$x+$hl+$licon_gate_sp+$licon/2}] $Y0($j) $Y1($j) $r $ctype
                } else {
                    set j2 [expr {$j+1}]
                    set xa [expr {$x+$hl}]; set xb [expr {$X($j2)-$hl}]
                    # lower (shorter) part spans the junction
                    if {$Hh($j) <= $Hh($j2)} { set js $j; set jt $j2 } else { set js $j2; set jt $j }
                    lappend shapes [list $diff $xa $Y0($js) $xb $Y1($js) *]
                    if {$Hh($jt) > $Hh($js)} {
                        if {$jt == $j2} {
                            set xs [expr {$xa + $poly_diff_sp}]
                            lappend shapes [list $diff $xs $Y0($jt) $xb $Y1($jt) *]
                        } else {
                            set xs [expr {$xb - $poly_diff_sp}]
                            lappend shapes [list $diff $xa $Y0($jt) $xs $Y1($jt) *]
                        }
                    }
                    if {[dict get $need $r,$j2]} {
                        contact [dict get $f right] [expr {($x + $X($j2)) / 2}] $Y0($js) $Y1($js) $r $ctype
                    }
                }
            }
        }
        # gate stripes
        for {set i 0} {$i < $ncol} {incr i} {
            set c [lindex $fcols $i]
            set g [string toupper [dict get $c gate]]
            set x [lindex $gx $i]
            set x1 [expr {$x-$hl}]; set x2 [expr {$x+$hl}]
            set fp [dict get $c p]; set fn [dict get $c n]
            if {$fn ne ""} {
                set nt [expr {$ny0 + [u [dict get $fn w]]}]
                lappend shapes [list poly $x1 [expr {$ny0-$poly_endcap}] $x2 $ny0 $g]
            }
            if {$fp ne ""} {
                set pb [expr {$py1 - [u [dict get $fp w]]}]
                lappend shapes [list poly $x1 $py1 $x2 [expr {$py1+$poly_endcap}] $g]
            }
            if {$fn ne "" && $fp ne ""} {
                set y1 $nt; set y2 $pb
            } elseif {$fn ne ""} {
                set y1 $nt; set y2 [expr {$nt + $uext}]
            } else {
                set y1 [expr {$pb - $uext}]; set y2 $pb
            }
            lappend shapes [list poly $x1 $y1 $x2 $y2 $g]
            lappend terms [list $g gate poly $x1 $y1 $x2 $y2]
        }
        return [dict create W $W H $H gx $gx px $px gnets $gatenets shapes $shapes terms $terms \
                    railed $railed ports $ports]
    }
}

# contact NET CX YLO YHI ROW CTYPE -- (called from place, upvar'd) licons of a
# diffusion contact column and its li stripe; the row supply is tied to its rail.
proc batik::place::contact {net cx ylo yhi r ctype} {
    upvar 1 shapes shapes terms terms railed railed k k
    dict with k {}
    set net [string toupper $net]
    set e1 $diff_enc_licon_1d
    if {$r eq "n"} {
        set lo [expr {max($ylo + $e1, $lih + $li_space + $li_enc_licon_1d)}]
        set hi [expr {min($yhi - $e1, $pcy - $licon/2 - $li_enc_licon_1d - $li_space - $li_enc_licon_1d)}]
    } else {
        set lo [expr {max($ylo + $e1, $pcy + $licon/2 + $li_enc_licon_1d + $li_space + $li_enc_licon_1d)}]
        set hi [expr {min($yhi - $e1, $H - $lih - $li_space - $li_enc_licon_1d)}]
    }
    set nl [expr {($hi - $lo + $licon_space) / ($licon + $licon_space)}]
    set nl [expr {min($nl, [batik::t layout licons_max])}]
    if {$nl < 1} {
        return -code error -errorcode {BATIK PLACE} "no room for a contact on net $net (row $r)"
    }
    set ys {}
    for {set q 0} {$q < $nl} {incr q} {
        if {$r eq "n"} {
            lappend ys [expr {$lo + $q * ($licon + $licon_space)}]
        } else {
            lappend ys [expr {$hi - $licon - $q * ($licon + $licon_space)}]
        }
    }
    set ys [lsort -integer $ys]
    set hc [expr {$licon / 2}]
    foreach y $ys {
        lappend shapes [list $ctype [expr {$cx-$hc}] $y [expr {$cx+$hc}] [expr {$y+$licon}] $net]
    }
    set l0 [expr {[lindex $ys 0] - $li_enc_licon_1d}]
    set l1 [expr {[lindex $ys end] + $licon + $li_enc_licon_1d}]
    set kind contact
    if {$net eq [sup $r]} {
        if {$r eq "n"} { set l0 0 } else { set l1 $H }
        set kind railed
    }
    lappend shapes [list li [expr {$cx-$hc}] $l0 [expr {$cx+$hc}] $l1 $net]
    lappend terms [list $net $kind li [expr {$cx-$hc}] $l0 [expr {$cx+$hc}] $l1]
}
