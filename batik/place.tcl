# batik/place.tcl -- x positions of poly columns and contacts, and the fixed
# geometry of the devices (diffusion, gates, contacts, rails).
#
#   batik::place::place NETLIST FCOLS ?SPREAD? ?EXTRA? ?JOG? -> placement dict
#
# All coordinates are integers in Magic internal units (template `grid`).
# Placement dict:
#   W H            cell width / height
#   gx             list of gate x (one per finger column)
#   shapes         list of {LAYER X1 Y1 X2 Y2 NET}; LAYER is a Magic type
#                  (ndiff pdiff nfet pfethvt poly ndiffc pdiffc li mcon metal1)
#   terms          list of {NET KIND LAYER X1 Y1 X2 Y2}: KIND contact|gate|rail;
#                  router terminal nodes lie inside the rect on LAYER
#   Word           sites the column order implies by its diffusion pitches
#                  alone (no pad chain, no spread, no extra sites)
#   pitches        dict cont|unc|brk|step -> column boundaries bound by a
#                  contacted, uncontacted, diffusion-break or width-step pitch
#   ports          signal ports (case as written)
# SPREAD (um) is added to every gate gap; EXTRA whole sites are added to W;
# JOG 1 leaves each gate's poly in the channel to the router (stubs only).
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
        dict set Kc pcy   [expr {([u [batik::t layout pc_ymin]] + [u [batik::t layout pc_ymax]]) / 2}]
        dict set Kc lih   [u [batik::t rail li_half]]
        dict set Kc m1h   [expr {[u [batik::t rail met1_width]] / 2}]
        dict set Kc dend  [u [batik::t layout diff_end]]
        dict set Kc uext  [u [batik::t layout unpaired_ext]]
        foreach k {diff poly li met1} { dict set Kc m_$k [u [batik::t margin $k]] }
        return $Kc
    }

    proc sup {r} { expr {$r eq "n" ? "VGND" : "VPWR"} }

    proc place {netlist fcols {spread 0} {extra 0} {jog 0}} {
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
        # ox: the same columns placed by the diffusion pitches alone (no pad
        # chain, no spread): the width the ordering implies; kinds: the
        # binding pitch of each column boundary (for reports/width.tsv)
        set ox {}; set kinds [dict create cont 0 unc 0 brk 0 step 0]
        for {set i 0} {$i < $ncol} {incr i} {
            set x [expr {$i == 0 ? $leftc : [lindex $gx end] + $upitch}]
            set o [expr {$i == 0 ? $leftc : [lindex $ox end] + $upitch}]
            set ok unc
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
                    set pox [lindex $ox $pi]
                    if {[lindex $sh($r) [expr {$j-1}]]} {
                        set net [string toupper [dict get [lindex $seq($r) $j 1] left]]
                        set nc [expr {[dict get $cnt $net] > 1}]
                        dict set need $r,$j $nc
                        set d [expr {$nc ? $cpitch + $spreadu : $upitch}]
                        set d0 [expr {$nc ? $cpitch : $upitch}]; set k0 [expr {$nc ? "cont" : "unc"}]
                        # unequal heights: the taller device's diffusion steps
                        # up poly_diff_sp past the shorter gate and must still
                        # extend diff_ext beyond its own gate (poly.7)
                        set wa [dict get [lindex $seq($r) [expr {$j-1}] 1] w]
                        set wb [dict get [lindex $seq($r) $j 1] w]
                        if {$wa != $wb} {
                            set st [expr {$l + $poly_diff_sp + $diff_ext}]
                            set d [expr {max($d, $st)}]
                            if {$st > $d0} { set d0 $st; set k0 step }
                        }
                    } else {
                        set d [expr {$brk + $spreadu}]
                        set d0 $brk; set k0 brk
                    }
                    set x [expr {max($x, $pxg + $d)}]
                    if {$pox + $d0 > $o || ($pox + $d0 == $o && $ok eq "unc")} { set o [expr {$pox + $d0}]; set ok $k0 }
                }
            }
            # a run of columns of one gate net shares one pad anywhere over
            # the run; each pad goes as far left as it may (leftmost is
            # optimal for a chain), and only the run's last column is pushed
            # right when the pad does not reach it
            set g [lindex $gatenets $i]
            if {$i == 0} {
                set p [expr {max($x - $padshift, $m_poly + $padhalf)}]
            } elseif {$g ne [lindex $gatenets [expr {$i-1}]]} {
                set p [expr {max($x - $padshift, $runp + $padpitch)}]
            } else {
                set p $runp
            }
            set runp $p
            set last [expr {$i == $ncol - 1 || [lindex $gatenets [expr {$i+1}]] ne $g}]
            if {$last && $p > $x + $padshift} { set x [expr {$p - $padshift}] }
            lappend gx $x
            lappend px $p
            lappend ox $o
            if {$i > 0} { dict incr kinds $ok }
        }
        # every column of a run holds its run's pad position
        for {set i [expr {$ncol - 2}]} {$i >= 0} {incr i -1} {
            if {[lindex $gatenets $i] eq [lindex $gatenets [expr {$i+1}]]} { lset px $i [lindex $px [expr {$i+1}]] }
        }
        set used [expr {[lindex $gx end] + $leftc}]
        set Word [expr {([lindex $ox end] + $leftc + $site - 1) / $site}]
        set W [expr {(($used + $site - 1) / $site + $extra) * $site}]
        set shift [expr {($W - $used) / 2}]
        set gx [lmap x $gx {expr {$x + $shift}}]
        set px [lmap x $px {expr {$x + $shift}}]
        # pad sites: the forward pass above gave each run its leftmost pad
        # (L); a backward pass gives its rightmost (R); each run's pad then
        # sits at the run's middle where that lies in [L, R] and keeps the pad
        # pitch from the previous pad -- room on both sides for wires around
        # it, where all-leftmost pads crowd the cell's left edge
        set runs {}
        for {set i 0} {$i < $ncol} {incr i} {
            if {$i == 0 || [lindex $gatenets $i] ne [lindex $gatenets [expr {$i-1}]]} { lappend runs [list $i $i] } else { lset runs end 1 $i }
        }
        set nr [llength $runs]
        set R {}
        set rmax [expr {$W - $m_poly - $padhalf}]
        for {set r [expr {$nr - 1}]} {$r >= 0} {incr r -1} {
            lassign [lindex $runs $r] a b
            set v [expr {min([lindex $gx $b] + $padshift, $rmax)}]
            if {$R ne ""} { set v [expr {min($v, [lindex $R 0] - $padpitch)}] }
            set R [linsert $R 0 $v]
        }
        set prevp ""
        set r 0
        foreach run $runs {
            lassign $run a b
            set lo [lindex $px $a]; set hi [lindex $R $r]
            set mid [expr {([lindex $gx $a] + [lindex $gx $b]) / 2}]
            set p [expr {min(max($mid, $lo), $hi)}]
            if {$prevp ne ""} { set p [expr {max($p, $prevp + $padpitch)}] }
            for {set i $a} {$i <= $b} {incr i} { lset px $i $p }
            set prevp $p
            incr r
        }

        # ---- geometry
        set shapes {}
        set terms {}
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
                    set cx [expr {$x-$hl-$licon_gate_sp-$licon/2}]
                    contact [dict get $f left] $cx $cx $Y0($j) $Y1($j) $r
                }
                if {$last} {
                    lappend shapes [list $diff [expr {$x+$hl}] $Y0($j) [expr {$x+$hl+$dend}] $Y1($j) *]
                    set cx [expr {$x+$hl+$licon_gate_sp+$licon/2}]
                    contact [dict get $f right] $cx $cx $Y0($j) $Y1($j) $r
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
                        set d [expr {$hl + $licon_gate_sp + $licon/2}]
                        contact [dict get $f right] [expr {$x + $d}] [expr {$X($j2) - $d}] $Y0($js) $Y1($js) $r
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
            if {!$jog} {
                # the gate's poly runs straight across the channel
                if {$fn ne "" && $fp ne ""} {
                    set y1 $nt; set y2 $pb
                } elseif {$fn ne ""} {
                    set y1 $nt; set y2 [expr {$nt + $uext}]
                } else {
                    set y1 [expr {$pb - $uext}]; set y2 $pb
                }
                lappend shapes [list poly $x1 $y1 $x2 $y2 $g]
                lappend terms [list $g gate poly $x1 $y1 $x2 $y2]
                continue
            }
            # JOG: in the channel each gate is a stub that reaches
            # poly_endcap beyond its diffusion; the router joins a column's
            # two stubs and its pad with poly (straight, or jogged round
            # another net's pad) -- a term is the one node row at
            # poly-to-diffusion spacing from the diffusion, where the
            # router's poly may start
            # (the first node may sit up to layout stub_shift to either side
            # of the stripe: the jog then starts right at the stub's end)
            set pds [expr {$poly_diff_sp + $hl}]
            set sshift [u [batik::t layout stub_shift]]
            # the stub reaches layout stub_past beyond the first node's
            # centre: with a side step of stub_shift, a shorter stub leaves
            # a corner Magic flags as narrower than poly.1a
            set stl [expr {max($poly_endcap, $pds + [u [batik::t layout stub_past]])}]
            if {$fn ne ""} {
                lappend shapes [list poly $x1 $nt $x2 [expr {$nt + $stl}] $g]
                lappend terms [list $g gate poly [expr {$x1 - $sshift}] [expr {$nt + $pds - $hl}] [expr {$x2 + $sshift}] [expr {$nt + $pds + $hl}]]
            }
            if {$fp ne ""} {
                lappend shapes [list poly $x1 [expr {$pb - $stl}] $x2 $pb $g]
                lappend terms [list $g gate poly [expr {$x1 - $sshift}] [expr {$pb - $pds - $hl}] [expr {$x2 + $sshift}] [expr {$pb - $pds + $hl}]]
            }
        }
        return [dict create W $W H $H gx $gx px $px gnets $gatenets shapes $shapes terms $terms \
                    ports $ports Word $Word pitches $kinds]
    }
}

# contact NET XA XB YLO YHI ROW -- (called from place, upvar'd) the diffusion
# contact of a junction: a "dcon" term, the rectangle [XA, XB] x [YA, YB] of
# the places the licon's centre may take (licon-to-gate spacing and the
# diffusion's enclosure kept); the router places the cut and its li pad and
# ties the row supply's to its rail.
proc batik::place::contact {net xa xb ylo yhi r} {
    upvar 1 terms terms k k
    dict with k {}
    set net [string toupper $net]
    set hc [expr {$licon / 2}]
    set ya [expr {$ylo + $diff_enc_licon_1d + $hc}]
    set yb [expr {$yhi - $diff_enc_licon_1d - $hc}]
    if {$yb < $ya || $xb < $xa} {
        return -code error -errorcode {BATIK PLACE} "no room for a contact on net $net (row $r)"
    }
    lappend terms [list $net dcon dcon $xa $ya $xb $yb]
}
