# batik/route.tcl -- grid maze router (Dijkstra / Lee) over li1, channel poly
# and (fallback only) met1, with spacing-aware occupancy.
#
#   batik::route::route PLACEMENT ?USE_MET1? -> dict
#       shapes {{LAYER X1 Y1 X2 Y2 NET} ...}   new wires, pads and vias
#       pins   {PORT {X Y} ...}                li1 pin centre on a track crossing
#       met1   NETS                            nets that needed met1
# Errors: -errorcode {BATIK ROUTE NET} "cannot route net NET".
#
# Model.  A wire on layer L is a chain of grid nodes; each node stands for a
# square of the layer's width centred on it, so the union of a chain's
# squares is the wire (grid steps are below the width).  A node is usable by
# net N when its square keeps the layer spacing from every shape of every
# other net (occupancy marks, Chebyshev distance, so corners are safe) and
# the cell-edge half-rule margin; channel poly also keeps poly-diff spacing
# from all diffusion (poly never crosses diffusion).  Vias: polycont
# (li<->poly) only on the npc band row with its full poly and li pads and
# the licon-to-diff, licon-to-licon spacings checked; mcon (li<->met1)
# anywhere with its met1 pad and mcon spacing checked.
# Terminals: diffusion contact li stripes, gate poly stripes, li rails, and
# for every signal port a free hd track crossing (the pin).
# Magic shadows Tcl's array/clock with its own commands; use the originals.
if {[info commands ::tcl_array] ne ""} { interp alias {} ::batik::route::array {} ::tcl_array }
namespace eval batik::route {
    namespace export route
    variable L2name {li poly metal1}
}

# deterministic shuffle (LCG seeded by SEED)
proc batik::route::shuffle {lst seed} {
    set s $seed
    set n [llength $lst]
    for {set i [expr {$n-1}]} {$i > 0} {incr i -1} {
        set s [expr {($s * 1103515245 + 12345) % 2147483648}]
        set j [expr {$s % ($i + 1)}]
        set t [lindex $lst $i]; lset lst $i [lindex $lst $j]; lset lst $j $t
    }
    return $lst
}

proc batik::route::inr {v a b} { expr {$v >= $a && $v <= $b} }

# rect-to-rect spacing violated? (Chebyshev: both gaps below s)
proc batik::route::near {a b s} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$bx1 - $ax2 < $s && $ax1 - $bx2 < $s && $by1 - $ay2 < $s && $ay1 - $by2 < $s}
}

proc batik::route::route {pl {usem1 0} {pinkeep 1}} {
    variable L2name
    set k [batik::place::K]
    set W [dict get $pl W]; set H [dict get $pl H]
    set pcy [dict get $k pcy]
    set hw(0) [expr {[dict get $k li_w] / 2}]
    set hw(1) [expr {[dict get $k poly_w] / 2}]
    set hw(2) [expr {[dict get $k li_w] / 2}]
    set sp(0) [dict get $k li_space]
    set sp(1) [dict get $k poly_space]
    set sp(2) [dict get $k m1_space]
    set mg(0) [dict get $k m_li]; set mg(1) [dict get $k m_poly]; set mg(2) [dict get $k m_met1]
    set wt(0) [batik::t route cost_li]; set wt(1) [batik::t route cost_poly]; set wt(2) [batik::t route cost_met1]
    set cpc [batik::t route cost_pc]; set cmc [batik::t route cost_mcon]

    # ---- grid
    set xst [batik::place::u [batik::t route xstep]]
    set yst [batik::place::u [batik::t route ystep]]
    set xs {}; set ys {}
    for {set x 0} {$x <= $W} {incr x $xst} { lappend xs $x }
    for {set y 0} {$y <= $H} {incr y $yst} { lappend ys $y }
    lappend ys $H $pcy
    foreach g [dict get $pl gx] {
        foreach d {-12 -6 0 6 12} { lappend xs [expr {$g + $d}] }
    }
    lappend xs {*}[dict get $pl px]
    set tx0 [batik::place::u [batik::t tracks x0]]; set txp [batik::place::u [batik::t tracks xpitch]]
    set ty0 [batik::place::u [batik::t tracks y0]]; set typ [batik::place::u [batik::t tracks ypitch]]
    for {set x $tx0} {$x < $W} {incr x $txp} { lappend xs $x }
    for {set y $ty0} {$y < $H} {incr y $typ} { lappend ys $y }
    foreach t [dict get $pl terms] {
        lassign $t net kind lay x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2}]
        lappend ys [expr {($y1 + $y2) / 2}]
    }
    set xs [lsort -integer -unique [lmap x $xs {expr {$x >= 0 && $x <= $W ? $x : [continue]}}]]
    set ys [lsort -integer -unique [lmap y $ys {expr {$y >= 0 && $y <= $H ? $y : [continue]}}]]
    set NX [llength $xs]; set NY [llength $ys]
    set pci [lsearch -exact -integer $ys $pcy]
    set nL [expr {$usem1 ? 3 : 2}]

    # ---- static shape lists
    set diffs {}
    set fixed {}
    foreach s [dict get $pl shapes] {
        lassign $s lay x1 y1 x2 y2 net
        if {$lay in {ndiff pdiff nfet pfethvt}} { lappend diffs [list $x1 $y1 $x2 $y2 [expr {$lay in {ndiff nfet} ? "n" : "p"}]] }
        lappend fixed $s
    }
    # static blocks: sb(node)=1
    array set sb {}
    for {set L 0} {$L < $nL} {incr L} {
        for {set ix 0} {$ix < $NX} {incr ix} {
            set x [lindex $xs $ix]
            set bad [expr {$x - $hw($L) < $mg($L) || $x + $hw($L) > $W - $mg($L)}]
            for {set iy 0} {$iy < $NY} {incr iy} {
                set y [lindex $ys $iy]
                set b $bad
                if {$L == 1} {
                    if {$y - $hw(1) < 0 || $y + $hw(1) > $H} { set b 1 }
                }
                if {$b} { set sb([expr {($L*$NY+$iy)*$NX+$ix}]) 1 }
            }
        }
    }
    set pds [expr {[dict get $k poly_diff_sp] + $hw(1)}]
    foreach d $diffs {
        lassign $d x1 y1 x2 y2
        for {set ix 0} {$ix < $NX} {incr ix} {
            set x [lindex $xs $ix]
            if {$x <= $x1 - $pds || $x >= $x2 + $pds} continue
            for {set iy 0} {$iy < $NY} {incr iy} {
                set y [lindex $ys $iy]
                if {$y <= $y1 - $pds || $y >= $y2 + $pds} continue
                set sb([expr {($NY+$iy)*$NX+$ix}]) 1
            }
        }
    }

    # ---- components per net
    set comps [dict create]      ;# net -> list of term rects {L x1 y1 x2 y2}
    set railc [dict create]
    foreach t [dict get $pl terms] {
        lassign $t net kind lay x1 y1 x2 y2
        set L [lsearch -exact $L2name $lay]
        if {$kind in {rail railed}} {
            dict lappend railc $net [list $L $x1 $y1 $x2 $y2]
        } else {
            dict lappend comps $net [list [list $L $x1 $y1 $x2 $y2]]
        }
    }
    dict for {net rl} $railc {
        set cl [expr {[dict exists $comps $net] ? [dict get $comps $net] : {}}]
        dict set comps $net [linsert $cl 0 $rl]
    }
    set ports [dict get $pl ports]
    foreach p $ports {
        if {![dict exists $comps [string toupper $p]]} {
            return -code error -errorcode [list BATIK ROUTE $p] "port $p is connected to no device"
        }
    }
    set nets {}
    dict for {net cl} $comps {
        set isport [expr {[lsearch -exact -nocase $ports $net] >= 0}]
        if {[llength $cl] > 1 || $isport} { lappend nets [list $net [llength $cl]] }
    }
    set nets [lmap e [lsort -index 1 -integer -decreasing [lsort -index 0 $nets]] {lindex $e 0}]

    # via pad half extents and cut bloat
    set hcut [expr {[dict get $k licon] / 2}]
    set pcl_x $hcut; set pcl_y [expr {$hcut + [dict get $k li_enc_licon_1d]}]
    set pcp_x [expr {$hcut + [dict get $k poly_enc_pcon]}]; set pcp_y [expr {$hcut + [dict get $k poly_enc_pcon_1d]}]
    set lcb [expr {[dict get $k licon_space] + $hcut}]
    set hm [expr {[dict get $k mcon] / 2}]
    set mcp_x [expr {$hm + [dict get $k m1_enc_mcon_1d]}]; set mcp_y [expr {$hm + [dict get $k m1_enc_mcon]}]
    set mcb [expr {[dict get $k mcon_space] + $hm}]
    set pcy0 [batik::place::u [batik::t layout pc_ymin]]
    set pcy1 [batik::place::u [batik::t layout pc_ymax]]
    set pcx0 [expr {[dict get $k m_poly] + $pcp_x}]
    set mcx0 [expr {[dict get $k m_met1] + $mcp_x}]
    # static: a polycont pad/cut too close to diffusion (layer 3)
    foreach d $diffs {
        lassign $d x1 y1 x2 y2 t
        set cs [dict get $k [expr {$t eq "n" ? "pcon_diff_sp" : "pcon_pdiff_sp"}]]
        set bx [expr {max([dict get $k poly_diff_sp] + $pcp_x, $cs + $hcut)}]
        set by [expr {max([dict get $k poly_diff_sp] + $pcp_y, $cs + $hcut)}]
        for {set ix 0} {$ix < $NX} {incr ix} {
            set x [lindex $xs $ix]
            if {$x <= $x1 - $bx || $x >= $x2 + $bx} continue
            for {set iy 0} {$iy < $NY} {incr iy} {
                set y [lindex $ys $iy]
                if {$y <= $y1 - $by || $y >= $y2 + $by} continue
                set sb([expr {(3*$NY+$iy)*$NX+$ix}]) 1
            }
        }
    }
    set chy0 [batik::place::u [batik::t route chan_y0]]
    set chy1 [batik::place::u [batik::t route chan_y1]]
    set chh [batik::t route cost_li_chan_h]
    set resv {}
    foreach g [dict get $pl gnets] p [dict get $pl px] { lappend resv $g $p }
    set padpitch [expr {2 * $pcp_x + [dict get $k poly_space]}]
    set ctx [dict create resv $resv padpitch $padpitch pcl_x $pcl_x pcl_y $pcl_y pcp_x $pcp_x pcp_y $pcp_y lcb $lcb \
                mcp_x $mcp_x mcp_y $mcp_y mcb $mcb pcy0 $pcy0 pcy1 $pcy1 pcx0 $pcx0 mcx0 $mcx0 \
                chy0 $chy0 chy1 $chy1 chh $chh xs $xs ys $ys NX $NX NY $NY nL $nL pci $pci pcy $pcy W $W H $H \
                usem1 $usem1 pinkeep $pinkeep cpc $cpc cmc $cmc k $k]
    foreach v {hw sp mg wt} { dict set ctx ${v}l [array get $v] }
    dict set ctx sb [array get sb]
    dict set ctx diffs $diffs
    # the fixed shapes' occupancy is the same for every route_all try
    foreach s $fixed { mark occ0 $s $ctx }
    dict set ctx occ0 [array get occ0]

    set res [route_all $ctx $fixed $comps $nets $ports]
    if {[lindex $res 0] ne "ok"} {
        # fallback: sequential routing, other nets' wires are hard obstacles;
        # on failure the failed net goes first and the rest are shuffled
        set order $nets
        for {set try 0} {$try < [batik::t route tries]} {incr try} {
            set res [route_all $ctx $fixed $comps $order $ports 1]
            if {[lindex $res 0] eq "ok"} break
            set lf [lindex $res 1]
            set rest [lsearch -all -inline -not -exact $order $lf]
            if {$try % 2} { set rest [shuffle $rest [expr {$try + 1}]] }
            set order [linsert $rest 0 $lf]
        }
    }
    if {[lindex $res 0] eq "ok"} {
        set new [lindex $res 1]
        # close same-net notches, repeating while new fillers appear
        set seen [dict create]
        foreach sh [concat $fixed $new] { dict set seen $sh 1 }
        set nnew -1
        for {set pass 0} {$pass < 16} {incr pass} {
            set add {}
            foreach f [fill_notches [concat $fixed $new] $ctx $nnew] {
                # poly fillers once only: refilling poly makes slivers
                if {$pass > 0 && [lindex $f 0] eq "poly"} continue
                if {![dict exists $seen $f]} { dict set seen $f 1; lappend add $f }
            }
            if {$add eq ""} break
            lappend new {*}$add
            set nnew [llength $add]
        }
        return [dict create shapes $new pins [lindex $res 2] met1 [lindex $res 3]]
    }
    set lastfail [lindex $res 1]
    if {[info exists ::env(BATIK_DEBUG)]} {
        set fh [open $::env(BATIK_DEBUG) w]
        puts $fh "W $W H [dict get $pl H] fail $lastfail"
        foreach s [lindex $res 2] { puts $fh $s }
        if {[info exists ::batik::route::reach]} {
            foreach r $::batik::route::reach { puts $fh "reach $r" }
        }
        close $fh
    }
    return -code error -errorcode [list BATIK ROUTE $lastfail] "cannot route net $lastfail"
}

# pad_clear X Y NET SHAPES -> 1 when the block router can land and leave a
# via at pin point X,Y: the sky130hd L1M1_PR met1 pad (either orientation)
# keeps met1 spacing from every other net's metal1 in SHAPES, and so does one
# exit: a min-width met1 stub reaching route pin_exit from the via centre
# west, east, south or north.  OpenROAD's pin access rejects a via with no
# such planar exit (DRT-0073) even when the pad itself is legal.
proc batik::route::pad_clear {x y net shapes} {
    set k [batik::place::K]
    set sp [dict get $k m1_space]; set wh [expr {[dict get $k m1_w] / 2}]
    set kx [batik::place::u [batik::t route pin_m1_keep_x]]
    set ky [batik::place::u [batik::t route pin_m1_keep_y]]
    set ex [batik::place::u [batik::t route pin_exit]]
    set m1 [other_m1 $net $shapes]
    set free {{r m1 sp} {
        foreach b $m1 { if {[batik::route::near $r $b $sp]} { return 0 } }
        return 1
    }}
    set pad 0
    foreach {hx hy} [list $kx $ky $ky $kx] {   ;# L1M1_PR or L1M1_PR_R
        if {[apply $free [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]] $m1 $sp]} { set pad 1; break }
    }
    if {!$pad} { return 0 }
    foreach {dx dy} {-1 0 1 0 0 -1 0 1} {
        set fx [expr {$x + $dx*$ex}]; set fy [expr {$y + $dy*$ex}]
        set stub [list [expr {min($x,$fx)-$wh*abs($dy)}] [expr {min($y,$fy)-$wh*abs($dx)}] \
                       [expr {max($x,$fx)+$wh*abs($dy)}] [expr {max($y,$fy)+$wh*abs($dx)}]]
        if {[apply $free $stub $m1 $sp]} { return 1 }
    }
    return 0
}

# other_m1 NET SHAPES -> rects of the metal1 in SHAPES of nets other than
# NET.  Cached on the last SHAPES list: pin_blocked and pin_repick ask it
# for every via site they try, with the same shapes.
proc batik::route::other_m1 {net shapes} {
    variable m1cache
    if {![info exists m1cache] || ![string equal [lindex $m1cache 0] $shapes]} {
        set m1cache [list $shapes [dict create]]
    }
    set key [string toupper $net]
    set d [lindex $m1cache 1]
    if {[dict exists $d $key]} { return [dict get $d $key] }
    set m1 {}
    foreach s $shapes {
        lassign $s lay x1 y1 x2 y2 n
        if {$lay eq "metal1" && ![string equal -nocase $n $net]} { lappend m1 [list $x1 $y1 $x2 $y2] }
    }
    lset m1cache 1 [dict set d $key $m1]
    return $m1
}

# pin_blocked ROUTE PLACEMENT -> pins with no clear landing via (pad_clear)
# anywhere on their net's li1.  The LEF pin is all of that li1, and the block
# router tries via sites on and halfway between the tracks and at the ends
# and middle of each rect, so those are the sites tried here.
proc batik::route::pin_blocked {rt pl} {
    set all [concat [dict get $pl shapes] [dict get $rt shapes]]
    set hc [expr {[dict get [batik::place::K] mcon] / 2}]
    set tx0 [batik::place::u [batik::t tracks x0]]; set txp [expr {[batik::place::u [batik::t tracks xpitch]] / 2}]
    set ty0 [batik::place::u [batik::t tracks y0]]; set typ [expr {[batik::place::u [batik::t tracks ypitch]] / 2}]
    set bad {}
    foreach {p xy} [dict get $rt pins] {
        if {[pad_clear {*}$xy $p $all]} continue
        set ok 0
        foreach s $all {
            lassign $s lay x1 y1 x2 y2 net
            if {$lay ne "li" || ![string equal -nocase $net $p]} continue
            set a1 [expr {$x1 + $hc}]; set a2 [expr {$x2 - $hc}]
            set b1 [expr {$y1 + $hc}]; set b2 [expr {$y2 - $hc}]
            if {$a1 > $a2 || $b1 > $b2} continue
            set cx [list $a1 $a2 [expr {($a1 + $a2) / 2}]]
            for {set x [expr {$tx0 + (($a1 - $tx0 + $txp - 1) / $txp) * $txp}]} {$x <= $a2} {incr x $txp} { lappend cx $x }
            set cy [list $b1 $b2 [expr {($b1 + $b2) / 2}]]
            for {set y [expr {$ty0 + (($b1 - $ty0 + $typ - 1) / $typ) * $typ}]} {$y <= $b2} {incr y $typ} { lappend cy $y }
            foreach x [lsort -unique -integer $cx] {
                foreach y [lsort -unique -integer $cy] {
                    if {[pad_clear $x $y $p $all]} { set ok 1; break }
                }
                if {$ok} break
            }
            if {$ok} break
        }
        if {!$ok} { lappend bad $p }
    }
    return $bad
}

# pin_repick ROUTE PLACEMENT -> ROUTE with every pin whose own point is not
# clear (pad_clear) moved to the nearest track crossing on its net's li1 that
# is (the label then marks a usable via site; pin_blocked judges the pin)
proc batik::route::pin_repick {rt pl} {
    set all [concat [dict get $pl shapes] [dict get $rt shapes]]
    set blk {}
    foreach {p xy} [dict get $rt pins] {
        if {![pad_clear {*}$xy $p $all]} { lappend blk $p }
    }
    if {$blk eq ""} { return $rt }
    set k [batik::place::K]
    set lh [expr {[dict get $k li_w] / 2}]
    set tx0 [batik::place::u [batik::t tracks x0]]; set txp [batik::place::u [batik::t tracks xpitch]]
    set ty0 [batik::place::u [batik::t tracks y0]]; set typ [batik::place::u [batik::t tracks ypitch]]
    set W [dict get $pl W]; set H [dict get $pl H]
    set pins [dict get $rt pins]
    foreach p $blk {
        lassign [dict get $pins $p] ox oy
        set best ""; set bd 0
        for {set x $tx0} {$x < $W} {incr x $txp} {
            for {set y [expr {$ty0 + $typ}]} {$y < $H - $typ} {incr y $typ} {
                set sq [list [expr {$x-$lh}] [expr {$y-$lh}] [expr {$x+$lh}] [expr {$y+$lh}]]
                set on 0
                foreach s $all {
                    lassign $s lay x1 y1 x2 y2 net
                    if {$lay eq "li" && [string equal -nocase $net $p] && $x1 <= [lindex $sq 0] && $y1 <= [lindex $sq 1] \
                            && $x2 >= [lindex $sq 2] && $y2 >= [lindex $sq 3]} { set on 1; break }
                }
                if {!$on || ![pad_clear $x $y $p $all]} continue
                set d [expr {abs($x-$ox) + abs($y-$oy)}]
                if {$best eq "" || $d < $bd} { set best [list $x $y]; set bd $d }
            }
        }
        if {$best ne ""} { dict set pins $p $best }
    }
    dict set rt pins $pins
    return $rt
}

# route_all CTX FIXED COMPS ORDER PORTS -> {ok NEWSHAPES PINS MET1NETS} | {fail NET SHAPES}
# Negotiated congestion (PathFinder): fixed shapes and gate pad reservations
# are hard obstacles; wires of other nets only cost a penalty that grows each
# iteration, plus a history cost on nodes that stayed contested.  All nets
# are re-routed every iteration until no two nets' shapes are within spacing.
proc batik::route::route_all {ctx fixed comps order ports {seq 0}} {
    variable L2name
    dict with ctx {}
    array set hw $hwl; array set sp $spl; array set mg $mgl; array set wt $wtl
    array set sbl $sb
    array set occ $occ0
    set plane [expr {$NX*$NY}]
    # terminal node sets per net (hard obstacles only)
    set T [dict create]
    foreach net $order {
        set tsets {}
        foreach c [dict get $comps $net] {
            set ns {}
            foreach r $c {
                lassign $r L x1 y1 x2 y2
                for {set ix 0} {$ix < $NX} {incr ix} {
                    set x [lindex $xs $ix]
                    if {$x - $hw($L) < $x1 || $x + $hw($L) > $x2} continue
                    for {set iy 0} {$iy < $NY} {incr iy} {
                        set y [lindex $ys $iy]
                        if {$y - $hw($L) < $y1 || $y + $hw($L) > $y2} continue
                        set n [expr {($L*$NY+$iy)*$NX+$ix}]
                        if {[usable $n $net sbl occ]} { lappend ns $n }
                    }
                }
            }
            if {$ns eq ""} { return [list fail $net $fixed] }
            lappend tsets $ns
        }
        dict set T $net $tsets
    }
    array unset socc; array unset hist
    set R [dict create]        ;# net -> {shapes footprint pinnode}
    set maxit [expr {$seq ? 1 : [batik::t route iterations]}]
    set pres [expr {$seq ? -1 : [batik::t route pres0]}]
    for {set it 0} {$it < $maxit} {incr it} {
        foreach net $order {
            if {[dict exists $R $net]} {
                foreach s [lindex [dict get $R $net] 0] { mark socc $s $ctx -1 }
            }
            set r [route_net $net [dict get $T $net] $ports $ctx sbl occ socc hist $pres]
            if {$r eq ""} { return [list fail $net [concat $fixed [allshapes $R]]] }
            dict set R $net $r
            foreach s [lindex $r 0] { mark socc $s $ctx }
        }
        # conflicts
        set bad {}
        dict for {net r} $R {
            foreach n [lindex $r 1] {
                if {[info exists socc($n)]} {
                    set L [expr {$n / $plane}]
                    if {$L == 5 || $L == 7} {
                        set rem [expr {$n % $plane}]
                        set own "@[lindex $xs [expr {$rem % $NX}]],[lindex $ys [expr {$rem / $NX}]]"
                    } else { set own $net }
                    foreach o $socc($n) {
                        if {$o ne $own && ![string match keep:* $o]} { lappend bad $n; break }
                    }
                }
            }
        }
        if {[info exists ::env(BATIK_DEBUG)]} {
            puts stderr "it $it conflicts [llength $bad] pres $pres"
            if {$it == $maxit - 1} {
                foreach n $bad {
                    set L [expr {$n / $plane}]; set rem [expr {$n % $plane}]
                    puts stderr "  L$L [lindex $xs [expr {$rem % $NX}]] [lindex $ys [expr {$rem / $NX}]] $socc($n)"
                }
            }
        }
        if {$bad eq ""} {
            set new {}; set pins {}; set m1nets {}
            dict for {net r} $R {
                foreach s [lindex $r 0] {
                    if {[lindex $s 0] eq "m1keep"} continue
                    lappend new $s
                    if {[lindex $s 0] eq "metal1" && $net ni $m1nets} { lappend m1nets $net }
                }
                set pp [lsearch -inline -exact -nocase $ports $net]
                if {$pp ne ""} {
                    set pn [lindex $r 2]
                    set ix [expr {$pn % $NX}]; set iy [expr {($pn / $NX) % $NY}]
                    lappend pins $pp [list [lindex $xs $ix] [lindex $ys $iy]]
                }
            }
            return [list ok $new $pins $m1nets]
        }
        foreach n $bad {
            if {[info exists hist($n)]} { incr hist($n) [batik::t route hist] } else { set hist($n) [batik::t route hist] }
        }
        if {$pres > 0} { set pres [expr {int($pres * [batik::t route pres_mult])}] }
    }
    # report the net with the most contested nodes
    set worst ""; set wc -1
    dict for {net r} $R {
        set c 0
        foreach n [lindex $r 1] {
            if {[info exists socc($n)] && [llength [lsearch -all -inline -not -exact $socc($n) $net]]} { incr c }
        }
        if {$c > $wc} { set wc $c; set worst $net }
    }
    return [list fail $worst [concat $fixed [allshapes $R]]]
}

proc batik::route::allshapes {R} {
    set out {}
    dict for {net r} $R { lappend out {*}[lindex $r 0] }
    return $out
}

# route_net NET TSETS PORTS CTX SB OCC SOCC HIST PRES -> {SHAPES FOOTPRINT PINNODE} | ""
proc batik::route::route_net {net tsets ports ctx sbn occn soccn histn pres} {
    upvar 1 $sbn sbl $occn occ $soccn socc $histn hist
    dict with ctx {}
    set plane [expr {$NX*$NY}]
    set pinport [lsearch -inline -exact -nocase $ports $net]
    # polycont columns open to this net: clear of every other gate's pad
    # site in the placement's pad chain by the pad pitch
    set pcx [dict create]
    for {set ix 0} {$ix < $NX} {incr ix} {
        set x [lindex $xs $ix]
        set ok 1
        foreach {g p} $resv {
            if {$g ne $net && abs($x - $p) < $padpitch} { set ok 0; break }
        }
        if {$ok} { dict set pcx $ix 1 }
    }
    set tree [lindex $tsets 0]
    set todo [lrange $tsets 1 end]
    set pathsall {}
    set pinnode ""
    while {1} {
        array unset tgt
        set ci 0
        foreach ts $todo { foreach n $ts { set tgt($n) $ci }; incr ci }
        if {$ci == 0} {
            if {$pinport eq "" || $pinnode ne ""} break
            foreach n [pin_nodes $net $ctx sbl occ] { set tgt($n) pin }
            if {[array size tgt] == 0} { return "" }
        }
        set r [dijkstra $tree tgt $net $ctx sbl occ socc hist $pres $pcx]
        if {$r eq ""} { return "" }
        lassign $r hit path
        lappend pathsall $path
        foreach n $path { lappend tree $n }
        if {$tgt($hit) eq "pin"} {
            set pinnode $hit
        } else {
            set c $tgt($hit)
            foreach n [lindex $todo $c] { lappend tree $n }
            set todo [lreplace $todo $c $c]
        }
    }
    set shapes {}; set fp {}
    foreach p $pathsall {
        lappend shapes {*}[path_shapes $p $net $ctx]
        set prevL -1
        foreach n $p {
            lappend fp $n
            set L [expr {$n / $plane}]
            if {$prevL >= 0 && $L != $prevL} {
                set b [expr {$n % $plane}]
                if {min($L,$prevL) == 0 && max($L,$prevL) == 1} {
                    lappend fp [expr {$b+3*$plane}] [expr {$b+4*$plane}] [expr {$b+5*$plane}]
                } else {
                    lappend fp [expr {$b+6*$plane}] [expr {$b+7*$plane}]
                }
            }
            set prevL $L
        }
    }
    if {$pinnode eq "" && $pinport ne ""} {
        # the pin is on the tree already (a terminal at a track crossing)
        set pinnode [lindex $tree 0]
    }
    if {$pinnode ne "" && $usem1 && $pinkeep} {
        # keep other nets' met1 off the block router's landing via at the pin
        # (pseudo-shape, never painted): without it the pin has no access point
        set rem [expr {$pinnode % $plane}]
        set x [lindex $xs [expr {$rem % $NX}]]; set y [lindex $ys [expr {$rem / $NX}]]
        set kx [batik::place::u [batik::t route pin_m1_keep_x]]
        set ky [batik::place::u [batik::t route pin_m1_keep_y]]
        lappend shapes [list m1keep [expr {$x-$kx}] [expr {$y-$ky}] [expr {$x+$kx}] [expr {$y+$ky}] $net]
    }
    return [list $shapes [lsort -unique -integer $fp] $pinnode]
}

# soft cost of node N for NET: PRES per other net present, plus history
proc batik::route::soft {n net soccn histn pres {own ""}} {
    upvar 1 $soccn socc $histn hist
    if {$own ne ""} { set net $own }
    set c 0
    if {[info exists socc($n)]} {
        set o 0
        foreach x $socc($n) {
            if {$x eq $net || $x eq "keep:$net"} continue
            # a pin's via keep-out only steers (negotiated mode), never blocks
            if {[string match keep:* $x] && $pres < 0} continue
            incr o
        }
        if {$pres < 0} { return [expr {$o ? -1 : 0}] }
        set c [expr {$o * $pres}]
    }
    if {[info exists hist($n)]} { incr c $hist($n) }
    return $c
}

proc batik::route::usable {n net sbn occn} {
    upvar 1 $sbn sb $occn occ
    if {[info exists sb($n)]} { return 0 }
    if {![info exists occ($n)]} { return 1 }
    foreach o $occ($n) { if {$o ne $net} { return 0 } }
    return 1
}

# mark occupancy of shape S (net) on the grid.  Layers 0-2 are the wire
# layers (li, poly, met1); 3-5 say where a polycont's li pad, poly pad and
# cut would violate spacing; 6-7 the same for an mcon's met1 pad and cut.
proc batik::route::mark {occn s ctx {sign 1}} {
    upvar 1 $occn occ
    # only the keys used here: `dict with` on the whole context is slow in
    # this, the router's most frequent call
    foreach v {pcl_x pcl_y pcp_x pcp_y mcp_x mcp_y lcb mcb xs ys NX NY} { set $v [dict get $ctx $v] }
    array set hw [dict get $ctx hwl]; array set sp [dict get $ctx spl]
    lassign $s lay x1 y1 x2 y2 net
    switch -- $lay {
        li { set todo [list 0 [expr {$sp(0)+$hw(0)}] [expr {$sp(0)+$hw(0)}] $net \
                            3 [expr {$sp(0)+$pcl_x}] [expr {$sp(0)+$pcl_y}] $net] }
        poly { set todo [list 1 [expr {$sp(1)+$hw(1)}] [expr {$sp(1)+$hw(1)}] $net \
                              4 [expr {$sp(1)+$pcp_x}] [expr {$sp(1)+$pcp_y}] $net] }
        metal1 { set todo [list 2 [expr {$sp(2)+$hw(2)}] [expr {$sp(2)+$hw(2)}] $net \
                                6 [expr {$sp(2)+$mcp_x}] [expr {$sp(2)+$mcp_y}] $net] }
        m1keep { set todo [list 2 [expr {$sp(2)+$hw(2)}] [expr {$sp(2)+$hw(2)}] keep:$net \
                                6 [expr {$sp(2)+$mcp_x}] [expr {$sp(2)+$mcp_y}] keep:$net] }
        ndiffc - pdiffc - polycont { set todo [list 5 $lcb $lcb "@[expr {($x1+$x2)/2}],[expr {($y1+$y2)/2}]"] }
        mcon { set todo [list 7 $mcb $mcb "@[expr {($x1+$x2)/2}],[expr {($y1+$y2)/2}]"] }
        default { return }
    }
    foreach {L bx by nn} $todo {
        set ax1 [expr {$x1 - $bx}]; set ax2 [expr {$x2 + $bx}]
        set ay1 [expr {$y1 - $by}]; set ay2 [expr {$y2 + $by}]
        # grid lines strictly inside (a1, a2): xs and ys are sorted integers
        lassign [span $xs $ax1 $ax2] ix0 ix1
        lassign [span $ys $ay1 $ay2] iy0 iy1
        set ixs {}
        for {set ix $ix0} {$ix <= $ix1} {incr ix} { lappend ixs $ix }
        for {set iy $iy0} {$iy <= $iy1} {incr iy} {
            set base [expr {($L*$NY+$iy)*$NX}]
            foreach ix $ixs {
                set n [expr {$base+$ix}]
                if {$sign > 0} {
                    lappend occ($n) $nn
                } else {
                    set i [lsearch -exact $occ($n) $nn]
                    set occ($n) [lreplace $occ($n) $i $i]
                }
            }
        }
    }
}

# span SORTEDINTS A1 A2 -> {I0 I1}: first and last index of a value strictly
# between A1 and A2 (I0 > I1 when none)
proc batik::route::span {l a1 a2} {
    if {[string is entier -strict $a1] && [string is entier -strict $a2]} {
        return [list [expr {[lsearch -bisect -integer $l $a1] + 1}] [lsearch -bisect -integer $l [expr {$a2 - 1}]]]
    }
    set i0 [llength $l]; set i1 -1; set i 0
    foreach v $l {
        if {$v > $a1 && $v < $a2} { if {$i < $i0} { set i0 $i }; set i1 $i }
        incr i
    }
    return [list $i0 $i1]
}

# candidate pin nodes: li nodes at hd track crossings usable by NET
proc batik::route::pin_nodes {net ctx sbn occn} {
    upvar 1 $sbn sbl $occn occ
    dict with ctx {}
    set tx0 [batik::place::u [batik::t tracks x0]]; set txp [batik::place::u [batik::t tracks xpitch]]
    set ty0 [batik::place::u [batik::t tracks y0]]; set typ [batik::place::u [batik::t tracks ypitch]]
    set out {}
    for {set x $tx0} {$x < $W} {incr x $txp} {
        set ix [lsearch -exact -integer $xs $x]
        if {$ix < 0} continue
        for {set y [expr {$ty0 + $typ}]} {$y < $H - $typ} {incr y $typ} {
            set iy [lsearch -exact -integer $ys $y]
            if {$iy < 0} continue
            set n [expr {$iy*$NX+$ix}]
            if {[usable $n $net sbl occ]} { lappend out $n }
        }
    }
    return $out
}

# dijkstra SOURCES TGTARRAY NET CTX SB OCC VOK -> {HITNODE PATH} or ""
proc batik::route::dijkstra {sources tgtn net ctx sbn occn soccn histn pres pcx} {
    upvar 1 $tgtn tgt $sbn sbl $occn occ $soccn socc $histn hist
    dict with ctx {}
    array set wt $wtl
    set plane [expr {$NX*$NY}]
    array set dist {}; array set prev {}; array set bk {}
    foreach s $sources {
        set dist($s) 0; set prev($s) -1
        lappend bk(0) $s
        if {[info exists tgt($s)]} { return [list $s [list $s]] }
    }
    set keys {0}
    set knet keep:$net
    set hits ""
    while {[llength $keys]} {
        set c [lindex $keys 0]
        set keys [lrange $keys 1 end]
        set lst $bk($c); unset bk($c)
        foreach n $lst {
            if {$dist($n) != $c} continue
            if {[info exists tgt($n)]} { set hits $n; break }
            set L [expr {$n / $plane}]
            set rem [expr {$n % $plane}]
            set iy [expr {$rem / $NX}]; set ix [expr {$rem % $NX}]
            set x [lindex $xs $ix]; set y [lindex $ys $iy]
            set nb {}
            set wh $wt($L)
            if {$L == 0 && $y >= $chy0 && $y <= $chy1} { set wh $chh }
            if {$ix > 0} { lappend nb [expr {$n-1}] [expr {($x - [lindex $xs $ix-1]) * $wh}] }
            if {$ix < $NX-1} { lappend nb [expr {$n+1}] [expr {([lindex $xs $ix+1] - $x) * $wh}] }
            if {$iy > 0} { lappend nb [expr {$n-$NX}] [expr {($y - [lindex $ys $iy-1]) * $wt($L)}] }
            if {$iy < $NY-1} { lappend nb [expr {$n+$NX}] [expr {([lindex $ys $iy+1] - $y) * $wt($L)}] }
            if {$L < 2 && $y >= $pcy0 && $y <= $pcy1 && $x >= $pcx0 && $x <= $W - $pcx0 && [dict exists $pcx $ix]} {
                set b $rem
                set v3 [expr {$b+3*$plane}]; set v4 [expr {$b+4*$plane}]; set v5 [expr {$b+5*$plane}]
                if {[usable $v3 $net sbl occ] && [usable $v4 $net sbl occ] && [usable $v5 $net sbl occ]} {
                    set p3 [soft $v3 $net socc hist $pres]; set p4 [soft $v4 $net socc hist $pres]; set p5 [soft $v5 $net socc hist $pres @$x,$y]
                    if {$p3 >= 0 && $p4 >= 0 && $p5 >= 0} {
                        lappend nb [expr {$L == 0 ? $n + $plane : $n - $plane}] [expr {$cpc + $p3 + $p4 + $p5}]
                    }
                }
            }
            if {$usem1 && ($L == 0 || $L == 2) && $x >= $mcx0 && $x <= $W - $mcx0} {
                set b $rem
                set v6 [expr {$b+6*$plane}]; set v7 [expr {$b+7*$plane}]
                if {[usable $v6 $net sbl occ] && [usable $v7 $net sbl occ]} {
                    set p6 [soft $v6 $net socc hist $pres]; set p7 [soft $v7 $net socc hist $pres @$x,$y]
                    if {$p6 >= 0 && $p7 >= 0} {
                        lappend nb [expr {$L == 0 ? $n + 2*$plane : $n - 2*$plane}] [expr {$cmc + $p6 + $p7}]
                    }
                }
            }
            foreach {m w} $nb {
                set nc [expr {$c + $w}]
                if {[info exists dist($m)] && $dist($m) <= $nc} continue
                # usable and soft, inlined: this loop is the router's hot path
                if {[info exists sbl($m)]} continue
                if {[info exists occ($m)]} {
                    set u 1
                    foreach o $occ($m) { if {$o ne $net} { set u 0; break } }
                    if {!$u} continue
                }
                set pm 0
                if {[info exists socc($m)]} {
                    set o 0
                    foreach x $socc($m) {
                        if {$x eq $net || $x eq $knet} continue
                        if {$pres < 0 && [string match keep:* $x]} continue
                        incr o
                    }
                    if {$pres < 0} {
                        if {$o} continue
                    } else {
                        set pm [expr {$o * $pres}]
                    }
                }
                if {$pres >= 0 && [info exists hist($m)]} { incr pm $hist($m) }
                incr nc $pm
                if {[info exists dist($m)] && $dist($m) <= $nc} continue
                set dist($m) $nc; set prev($m) $n
                if {![info exists bk($nc)]} {
                    set i [lsearch -bisect -integer $keys $nc]
                    set keys [linsert $keys [expr {$i+1}] $nc]
                }
                lappend bk($nc) $m
            }
        }
        if {$hits ne ""} break
    }
    if {$hits eq ""} {
        if {[info exists ::env(BATIK_DEBUG)]} {
            set ::batik::route::reach {}
            foreach n [array names dist] {
                set L [expr {$n / $plane}]; set rem [expr {$n % $plane}]
                lappend ::batik::route::reach [list $L [lindex $xs [expr {$rem % $NX}]] [lindex $ys [expr {$rem / $NX}]]]
            }
        }
        return ""
    }
    set path {}
    for {set n $hits} {$n >= 0} {set n $prev($n)} { lappend path $n }
    return [list $hits [lreverse $path]]
}

# path_shapes PATH NET CTX -> shapes (wire rects, via cuts and pads)
proc batik::route::path_shapes {path net ctx} {
    variable L2name
    dict with ctx {}
    array set hw $hwl
    set plane [expr {$NX*$NY}]
    set out {}
    set segs {}; set cur {}; set curL -1
    foreach n $path {
        set L [expr {$n / $plane}]
        set rem [expr {$n % $plane}]
        set x [lindex $xs [expr {$rem % $NX}]]; set y [lindex $ys [expr {$rem / $NX}]]
        if {$L != $curL && $cur ne ""} {
            lappend segs [list $curL $cur]
            set cur {}
            set lo [expr {min($L,$curL)}]; set hi [expr {max($L,$curL)}]
            if {$lo == 0 && $hi == 1} {
                lappend out {*}[pc_shapes $x $y $net $k]
            } else {
                lappend out {*}[mc_shapes $x $y $net $k]
            }
        }
        set curL $L
        lappend cur [list $x $y]
    }
    if {$cur ne ""} { lappend segs [list $curL $cur] }
    foreach sg $segs {
        lassign $sg L pts
        set h $hw($L)
        set start [lindex $pts 0]; set prev $start; set dir ""
        set runs {}
        foreach p [lrange $pts 1 end] {
            set d [expr {[lindex $p 0] == [lindex $prev 0] ? "v" : "h"}]
            if {$dir ne "" && $d ne $dir} {
                lappend runs [list $start $prev]
                set start $prev
            }
            set dir $d
            set prev $p
        }
        lappend runs [list $start $prev]
        foreach r $runs {
            lassign $r a b
            lassign $a xa ya; lassign $b xb yb
            lappend out [list [lindex $L2name $L] [expr {min($xa,$xb)-$h}] [expr {min($ya,$yb)-$h}] \
                              [expr {max($xa,$xb)+$h}] [expr {max($ya,$yb)+$h}] $net]
        }
    }
    return $out
}

proc batik::route::pc_shapes {x y net k} {
    set hc [expr {[dict get $k licon] / 2}]
    set e1 [dict get $k li_enc_licon_1d]
    set pe [dict get $k poly_enc_pcon]; set pe1 [dict get $k poly_enc_pcon_1d]
    list [list polycont [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net] \
         [list li [expr {$x-$hc}] [expr {$y-$hc-$e1}] [expr {$x+$hc}] [expr {$y+$hc+$e1}] $net] \
         [list poly [expr {$x-$hc-$pe}] [expr {$y-$hc-$pe1}] [expr {$x+$hc+$pe}] [expr {$y+$hc+$pe1}] $net]
}

proc batik::route::mc_shapes {x y net k} {
    set mh [expr {[dict get $k mcon] / 2}]
    set me [dict get $k m1_enc_mcon]; set me1 [dict get $k m1_enc_mcon_1d]
    list [list mcon [expr {$x-$mh}] [expr {$y-$mh}] [expr {$x+$mh}] [expr {$y+$mh}] $net] \
         [list li [expr {$x-$mh}] [expr {$y-$mh}] [expr {$x+$mh}] [expr {$y+$mh}] $net] \
         [list metal1 [expr {$x-$mh-$me1}] [expr {$y-$mh-$me}] [expr {$x+$mh+$me1}] [expr {$y+$mh+$me}] $net]
}

# fill_notches SHAPES CTX -> extra shapes closing same-net gaps below spacing
# (Magic's DRC knows no nets: two shapes of one net closer than the spacing
# rule are an error unless the gap is filled).
#
# With NEW, only the last NEW shapes are new since the previous pass: a pair
# of two old shapes gives nothing new then (their fillers were kept or are
# still blocked), so only pairs with a new shape are looked at.
proc batik::route::fill_notches {shapes ctx {new -1}} {
    set k [dict get $ctx k]
    set sp [dict create li [dict get $k li_space] poly [dict get $k poly_space] metal1 [dict get $k m1_space]]
    set wd [dict create li [dict get $k li_w] poly [dict get $k poly_w] metal1 [dict get $k m1_w]]
    set by [dict create]; set isnew [dict create]
    set first [expr {$new < 0 ? 0 : [llength $shapes] - $new}]
    set idx 0
    foreach s $shapes {
        lassign $s lay x1 y1 x2 y2 net
        if {[dict exists $sp $lay] && $net ne "*"} {
            dict lappend by $lay,$net [list $x1 $y1 $x2 $y2]
            dict lappend isnew $lay,$net [expr {$idx >= $first}]
        }
        incr idx
    }
    set cand {}
    dict for {key rs} $by {
        lassign [split $key ,] lay net
        set s [dict get $sp $lay]
        set n [llength $rs]
        set nw [dict get $isnew $key]
        set memo [dict create]   ;# notch_bars per gap: many pairs share one
        # pairs closer than s in x only: sweep over the rects sorted by x1
        set ord {}; set i 0
        foreach r $rs { lappend ord [list $i [lindex $r 0]]; incr i }
        set ord [lsort -integer -index 1 $ord]
        set pairs {}
        for {set a 0} {$a < $n} {incr a} {
            lassign [lindex $ord $a] i
            set ax2 [lindex $rs $i 2]
            for {set b [expr {$a+1}]} {$b < $n} {incr b} {
                lassign [lindex $ord $b] j bx1
                if {$bx1 - $ax2 >= $s} break
                if {![lindex $nw $i] && ![lindex $nw $j]} continue
                lappend pairs [expr {min($i,$j)}] [expr {max($i,$j)}]
            }
        }
        # in the original (i, j) order, so the fillers come out in that order
        foreach {i j} [lsort -integer -stride 2 -index 0 [lsort -integer -stride 2 -index 1 $pairs]] {
            lassign [lindex $rs $i] ax1 ay1 ax2 ay2
            lassign [lindex $rs $j] bx1 by1 bx2 by2
            set gx [expr {max($ax1,$bx1) - min($ax2,$bx2)}]
            set gy [expr {max($ay1,$by1) - min($ay2,$by2)}]
            set mw [dict get $wd $lay]
            if {$gx > 0 && $gx < $s && $gy < 0} {
                set g1 [expr {min($ax2,$bx2)}]; set g2 [expr {max($ax1,$bx1)}]
                set f1 [expr {max($ay1,$by1)}]; set f2 [expr {min($ay2,$by2)}]
                set alt {}
                if {$f2 - $f1 < $mw} {
                    if {$lay eq "poly"} {
                        set c [expr {($f1 + $f2) / 2}]
                        set f1 [expr {max(min($ay1,$by1), $c - $mw/2)}]; set f2 [expr {$f1 + $mw}]
                    } else {
                        set mk [list $g1 $f1 $g2 $f2 x]
                    if {![dict exists $memo $mk]} { dict set memo $mk [notch_bars $lay $g1 $f1 $g2 $f2 $net x $mw $rs] }
                    set alt [dict get $memo $mk]
                        set f1 [expr {min($ay1,$by1)}]; set f2 [expr {max($ay2,$by2)}]
                    }
                }
                lappend cand [list [list $lay $g1 $f1 $g2 $f2 $net] {*}$alt]
            } elseif {$gy > 0 && $gy < $s && $gx < 0} {
                set g1 [expr {min($ay2,$by2)}]; set g2 [expr {max($ay1,$by1)}]
                set f1 [expr {max($ax1,$bx1)}]; set f2 [expr {min($ax2,$bx2)}]
                set alt {}
                if {$f2 - $f1 < $mw} {
                    if {$lay eq "poly"} {
                        set c [expr {($f1 + $f2) / 2}]
                        set f1 [expr {max(min($ax1,$bx1), $c - $mw/2)}]; set f2 [expr {$f1 + $mw}]
                    } else {
                        set mk [list $f1 $g1 $f2 $g2 y]
                    if {![dict exists $memo $mk]} { dict set memo $mk [notch_bars $lay $f1 $g1 $f2 $g2 $net y $mw $rs] }
                    set alt [dict get $memo $mk]
                        set f1 [expr {min($ax1,$bx1)}]; set f2 [expr {max($ax2,$bx2)}]
                    }
                }
                lappend cand [list [list $lay $f1 $g1 $f2 $g2 $net] {*}$alt]
            } elseif {$gx > 0 && $gy > 0 && $gx < $s && $gy < $s} {
                # corner to corner: bridge with an L of two min-width bars
                set cx1 [expr {min($ax2,$bx2)}]; set cx2 [expr {max($ax1,$bx1)}]
                set cy1 [expr {min($ay2,$by2)}]; set cy2 [expr {max($ay1,$by1)}]
                lappend cand [list [list $lay [expr {$cx1 - $mw}] [expr {$cy1 - $mw}] [expr {$cx2 + $mw}] [expr {$cy2 + $mw}] $net]]
            }
        }
    }
    # keep only fillers that respect the spacing to every other net; each
    # candidate is a list of alternatives, the first one clear is kept
    # the same alternatives come from many pairs: judge each list once.  A
    # filler once refused stays refused (passes only add shapes), so the
    # refusals are remembered over the passes (reset by a first pass, NEW < 0).
    variable refused
    if {$new < 0 || ![info exists refused]} { set refused [dict create] }
    set out {}
    set done [dict create]
    set bylay [dict create]
    foreach t $shapes {
        set tl [lindex $t 0]
        dict lappend bylay [expr {$tl in {ndiff pdiff nfet pfethvt} ? "diff" : $tl}] $t
    }
    foreach alts $cand {
        if {[dict exists $done $alts]} continue
        dict set done $alts 1
        foreach f $alts {
            if {[dict exists $refused $f]} continue
            lassign $f lay x1 y1 x2 y2 net
            set ok 1
            # only LAY's shapes and, for poly, diffusion can object
            set near {}
            if {[dict exists $bylay $lay]} { set near [dict get $bylay $lay] }
            if {$lay eq "poly" && [dict exists $bylay diff]} { lappend near {*}[dict get $bylay diff] }
            foreach t $near {
                lassign $t tl a1 b1 a2 b2 tn
                if {$lay eq "poly" && $tl in {ndiff pdiff nfet pfethvt}} {
                    if {[near [list $a1 $b1 $a2 $b2] [list $x1 $y1 $x2 $y2] [dict get $k poly_diff_sp]]} { set ok 0; break }
                    continue
                }
                if {$tl ne $lay || $tn eq $net} continue
                if {[near [list $a1 $b1 $a2 $b2] [list $x1 $y1 $x2 $y2] [dict get $sp $lay]]} { set ok 0; break }
            }
            if {$ok} { lappend out $f; break }
            dict set refused $f 1
        }
    }
    return $out
}

# notch_bars LAY X1 Y1 X2 Y2 NET AXIS MW RECTS -> fallback fillers for the
# gap X1..X2 x Y1..Y2 between two NET shapes whose facing edges overlap by
# less than the min width MW: two min-width bars across the gap, flush with
# one end of the overlap each (AXIS x: the gap runs along x).  Only when
# RECTS (NET's shapes on LAY) leave part of the gap open, so a gap that other
# shapes close already gets nothing new.
proc batik::route::notch_bars {lay x1 y1 x2 y2 net axis mw rects} {
    # is any unit square of the gap outside RECTS?  Checked on the cells cut
    # by the rect edges inside the gap (the same answer as square by square)
    set cx [list $x1 $x2]; set cy [list $y1 $y2]
    set in {}
    foreach r $rects {
        lassign $r a1 b1 a2 b2
        if {$a2 <= $x1 || $a1 >= $x2 || $b2 <= $y1 || $b1 >= $y2} continue
        lappend in $r
        foreach v [list $a1 $a2] { if {$v > $x1 && $v < $x2} { lappend cx $v } }
        foreach v [list $b1 $b2] { if {$v > $y1 && $v < $y2} { lappend cy $v } }
    }
    set cx [lsort -integer -unique $cx]; set cy [lsort -integer -unique $cy]
    set open 0
    foreach x [lrange $cx 0 end-1] {
        foreach y [lrange $cy 0 end-1] {
            set hit 0
            foreach r $in {
                lassign $r a1 b1 a2 b2
                if {$x >= $a1 && $x < $a2 && $y >= $b1 && $y < $b2} { set hit 1; break }
            }
            if {!$hit} { set open 1; break }
        }
        if {$open} break
    }
    if {!$open} { return {} }
    if {$axis eq "x"} {
        return [list [list $lay $x1 [expr {$y2 - $mw}] $x2 $y2 $net] [list $lay $x1 $y1 $x2 [expr {$y1 + $mw}] $net]]
    }
    return [list [list $lay [expr {$x2 - $mw}] $y1 $x2 $y2 $net] [list $lay $x1 $y1 [expr {$x1 + $mw}] $y2 $net]]
}
