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
    variable MK [dict create]
    variable L2name
    set k [batik::place::K]
    set W [dict get $pl W]; set H [dict get $pl H]
    set pcy [dict get $k pcy]
    set hw(0) [expr {[dict get $k li_w] / 2}]
    set hw(1) [expr {[dict get $k poly_w] / 2}]
    set hw(2) [expr {[dict get $k li_w] / 2}]
    set hw(9) 0
    set sp(0) [dict get $k li_space]
    set sp(1) [dict get $k poly_space]
    set sp(2) [dict get $k m1_space]
    set mg(0) [dict get $k m_li]; set mg(1) [dict get $k m_poly]; set mg(2) [dict get $k m_met1]
    set wt(0) [batik::t route cost_li]; set wt(1) [batik::t route cost_poly]; set wt(2) [batik::t route cost_met1]
    set cpc [batik::t route cost_pc]; set cmc [batik::t route cost_mcon]; set cdc [batik::t route cost_dc]

    # ---- grid
    set xst [batik::place::u [batik::t route xstep]]
    set yst [batik::place::u [batik::t route ystep]]
    set xs {}; set ys {}
    for {set x 0} {$x <= $W} {incr x $xst} { lappend xs $x }
    for {set y 0} {$y <= $H} {incr y $yst} { lappend ys $y }
    lappend ys $H $pcy
    # the pad row: polycont centres from pc_ymin to pc_ymax (the diffusion
    # spacings of each place decide which are usable)
    set pa [batik::place::u [batik::t layout pc_ymin]]; set pb [batik::place::u [batik::t layout pc_ymax]]
    for {set y $pa} {$y <= $pb} {incr y [expr {max(1, ($pb - $pa) / 4)}]} { lappend ys $y }
    lappend ys $pb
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
        if {$lay eq "dcon"} { lappend xs $x1 $x2; lappend ys $y1 $y2 }
    }
    # the closest legal li wire beside each fixed li shape and the cell-edge
    # margin: a coarse grid alone misses the tight fits a dense cell needs
    set lw2 [expr {[dict get $k li_w] / 2}]
    set lsp [expr {[dict get $k li_space] + $lw2}]
    lappend xs [expr {[dict get $k m_li] + $lw2}] [expr {$W - [dict get $k m_li] - $lw2}]
    foreach s [dict get $pl shapes] {
        lassign $s lay x1 y1 x2 y2
        if {$lay ne "li"} continue
        lappend xs [expr {$x1 - $lsp}] [expr {$x2 + $lsp}] [expr {$x1 + $lw2}] [expr {$x2 - $lw2}]
        lappend ys [expr {$y1 - $lsp}] [expr {$y2 + $lsp}] [expr {$y1 + $lw2}] [expr {$y2 - $lw2}]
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
        if {$lay in [list ndiff pdiff [batik::t rows n magic] [batik::t rows p magic]]} { lappend diffs [list $x1 $y1 $x2 $y2 [expr {$lay in [list ndiff [batik::t rows n magic]] ? "n" : "p"}]] }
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
                # channel poly keeps the half-rule margin from the top and
                # bottom edges too (a row above or below, or the cell
                # mirrored about x, has its gate ends there)
                if {$L == 1} {
                    if {$y - $hw(1) < $mg(1) || $y + $hw(1) > $H - $mg(1)} { set b 1 }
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
        # dcon: a diffusion contact the router places (layer 9: the cut
        # sites on the segment; no wire runs on it)
        set L [expr {$lay eq "dcon" ? 9 : [lsearch -exact $L2name $lay]}]
        if {$kind eq "rail"} {
            dict lappend railc $net [list $L $x1 $y1 $x2 $y2]
        } else {
            dict lappend comps $net [list [list $L $x1 $y1 $x2 $y2]]
        }
    }
    dict for {net rl} $railc {
        set cl [expr {[dict exists $comps $net] ? [dict get $comps $net] : {}}]
        dict set comps $net [linsert $cl 0 $rl]
    }
    # a diffusion contact's cut costs more the further it sits from the row's
    # outer (rail-side) end of its segment: wires then pass inside it
    set dcin [dict create]
    set wdi [batik::t route cost_dc_inset]
    foreach t [dict get $pl terms] {
        lassign $t net kind lay x1 y1 x2 y2
        if {$lay ne "dcon"} continue
        for {set ix 0} {$ix < $NX} {incr ix} {
            set x [lindex $xs $ix]
            if {$x < $x1 || $x > $x2} continue
            for {set iy 0} {$iy < $NY} {incr iy} {
                set y [lindex $ys $iy]
                if {$y < $y1 || $y > $y2} continue
                dict set dcin [expr {$iy*$NX+$ix}] [expr {$wdi * ($y1 < $pcy ? $y - $y1 : $y2 - $y)}]
            }
        }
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
    # a pad whose npc leaves the cell's npc band keeps that npc half the
    # npc spacing from the cell's sides (see template.tcl)
    set pcxe [expr {max($pcx0, ([dict get $k npc_space] + 1) / 2 + [dict get $k licon] / 2 + [dict get $k npc_enc_pcon])}]
    set mcx0 [expr {[dict get $k m_met1] + $mcp_x}]
    # static: a polycont's li pad (up-down: layer 3, left-right: layer 8)
    # keeps the li margin from the cell's sides, as every li wire does (the
    # pad row's pcx0 keeps only the poly pad's margin, and a left-right li
    # pad reaches li_enc_licon_1d further than the poly pad)
    foreach {lv hx} [list 3 $pcl_x 8 $pcl_y] {
        for {set ix 0} {$ix < $NX} {incr ix} {
            set x [lindex $xs $ix]
            if {$x - $hx >= $mg(0) && $x + $hx <= $W - $mg(0)} continue
            for {set iy 0} {$iy < $NY} {incr iy} { set sb([expr {($lv*$NY+$iy)*$NX+$ix}]) 1 }
        }
    }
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
                set sb([expr {(8*$NY+$iy)*$NX+$ix}]) 1
            }
        }
    }
    # the pad row's band: a horizontal li wire whose centre lies strictly
    # between the closest legal wire below an up-down pad and above a
    # left-right one costs cost_li_chan_h a unit, so wires run clear of the
    # pads and leave the row to them
    set chy0 [expr {$pcy - $hcut - [dict get $k li_enc_licon_1d] - [dict get $k li_space] - [dict get $k li_w] / 2 + 1}]
    set chy1 [expr {$pcy + $hcut + [dict get $k li_space] + [dict get $k li_w] / 2 - 1}]
    set chh [batik::t route cost_li_chan_h]
    set ctx [dict create lcs [dict get $k licon_space] mcs [dict get $k mcon_space] pcl_x $pcl_x pcl_y $pcl_y pcp_x $pcp_x pcp_y $pcp_y lcb $lcb \
                mcp_x $mcp_x mcp_y $mcp_y mcb $mcb pcy0 $pcy0 pcy1 $pcy1 pcx0 $pcx0 pcxe $pcxe mcx0 $mcx0 \
                chy0 $chy0 chy1 $chy1 chh $chh xs $xs ys $ys NX $NX NY $NY nL $nL pci $pci pcy $pcy W $W H $H \
                ncols [llength [dict get $pl gx]] usem1 $usem1 pinkeep $pinkeep cpc $cpc cmc $cmc cdc $cdc dcin $dcin k $k]
    foreach v {hw sp mg wt} { dict set ctx ${v}l [array get $v] }
    dict set ctx sb [array get sb]
    dict set ctx diffs $diffs
    # the grid rows where a polycont or a diffusion licon may sit (1 per row)
    set vrows {}
    foreach y $ys {
        set v [expr {$y >= $pcy0 && $y <= $pcy1}]
        if {!$v} {
            foreach t [dict get $pl terms] {
                lassign $t net kind lay x1 y1 x2 y2
                if {$lay eq "dcon" && $y >= $y1 && $y <= $y2} { set v 1; break }
            }
        }
        lappend vrows $v
    }
    dict set ctx vrows $vrows
    # the search's static tables (batik::route::tables)
    set ctx [dict merge $ctx [tables $ctx]]
    # the fixed shapes' occupancy is the same for every route_all try
    foreach s $fixed { mark occ0 $s $ctx }
    dict set ctx occ0 [array get occ0]

    set res [route_all $ctx $fixed $comps $nets $ports]
    # BATIK_DEBUG_NEG=FILE: the shapes the negotiated routing ended with,
    # when it failed (the state to look at, before the fallbacks)
    if {[info exists ::env(BATIK_DEBUG_NEG)] && [lindex $res 0] ne "ok"} {
        set fh [open $::env(BATIK_DEBUG_NEG) w]; foreach s [lindex $res 2] { puts $fh $s }; close $fh
    }
    set far [expr {[lindex $res 0] ne "ok" && [lindex $res 3] eq "1"}]
    if {[lindex $res 0] ne "ok" && !$far} {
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
        set own [dict create]   ;# LAYER,NET -> its rects
        foreach sh [concat $fixed $new] {
            dict set seen $sh 1
            dict lappend own [lindex $sh 0],[lindex $sh 5] [lrange $sh 1 4]
        }
        set nnew -1
        for {set pass 0} {$pass < 16} {incr pass} {
            set add {}
            foreach f [fill_notches [concat $fixed $new] $ctx $nnew] {
                # poly fillers in two passes only (the second closes the
                # notches the first one's fillers leave); more make slivers
                if {$pass > 1 && [lindex $f 0] eq "poly"} continue
                if {[dict exists $seen $f]} continue
                dict set seen $f 1
                # a filler inside one shape of its net adds nothing (and
                # its edges would only make new sliver gaps)
                lassign $f fl fx1 fy1 fx2 fy2 fn
                set inside 0
                if {[dict exists $own $fl,$fn]} {
                    foreach r [dict get $own $fl,$fn] {
                        lassign $r a1 b1 a2 b2
                        if {$a1 <= $fx1 && $b1 <= $fy1 && $a2 >= $fx2 && $b2 >= $fy2} { set inside 1; break }
                    }
                }
                if {$inside} continue
                dict lappend own $fl,$fn [list $fx1 $fy1 $fx2 $fy2]
                lappend add $f
            }
            if {$add eq ""} break
            lappend new {*}$add
            set nnew [llength $add]
        }
        # a same-net gap below spacing that no filler could close (each one
        # refused, or a later filler's own jog) is a DRC error Magic flags
        # (it knows no nets): the attempt fails rather than give a dirty cell
        set open [open_notches [concat $fixed $new] $ctx]
        if {$open ne ""} {
            lassign [lindex $open 0] olay onet ob
            return -code error -errorcode [list BATIK ROUTE $onet 0] \
                "cannot close a $olay notch of net $onet at ([join [lmap v $ob {format %.3f [expr {$v * [batik::t grid]}]}] ,])"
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
    # (FAR: negotiation was given up as far off; no fallback was tried)
    return -code error -errorcode [list BATIK ROUTE $lastfail $far] "cannot route net $lastfail"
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
    set bestc -1; set since 0
    set stall [lindex [batik::t route stall] [expr {$ncols > [batik::t route stall_cols]}]]
    for {set it 0} {$it < $maxit} {incr it} {
        # a new net order each iteration (seeded by the iteration): a fixed
        # order lets two nets trade the same conflict back and forth
        set itorder [expr {$it ? [shuffle $order [expr {$it * 7919}]] : $order}]
        foreach net $itorder {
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
            foreach n $bad {
                set L [expr {$n / $plane}]; set rem [expr {$n % $plane}]
                puts stderr "  L$L [lindex $xs [expr {$rem % $NX}]] [lindex $ys [expr {$rem / $NX}]] $socc($n)"
            }
        }
        if {$bad eq ""} { return [finish $R $ports $ctx] }
        # give up when the conflicts have not come down for `route stall`
        # iterations (a count, so every machine gives up at the same point;
        # the first count for a placement of at most stall_cols columns,
        # whose iterations are cheap, the second for a larger one)
        if {$bestc < 0 || [llength $bad] < $bestc} { set bestc [llength $bad]; set since 0 } elseif {[incr since] >= $stall} { break }
        # ... and at once when still far off after route abandon_it
        # iterations (no attempt that routed had more than a few dozen)
        if {$it + 1 == [batik::t route abandon_it] && [llength $bad] > [batik::t route abandon_conflicts]} { set gaveup 1; break }
        # ... and sooner when hopelessly far off after route abandon_early_it
        # iterations (a large cell whose channel cannot hold its nets)
        if {$it + 1 == [batik::t route abandon_early_it] && [llength $bad] > [batik::t route abandon_early_conflicts]} { set gaveup 1; break }
        foreach n $bad {
            if {[info exists hist($n)]} { incr hist($n) [batik::t route hist] } else { set hist($n) [batik::t route hist] }
        }
        if {$pres > 0} { set pres [expr {int($pres * [batik::t route pres_mult])}] }
    }
    # repair: the nets still in conflict are ripped up and routed again one
    # after the other, every other net's wires now hard obstacles, in each
    # order of them (at most `route repair` orders, a fixed list)
    if {!$seq && $bad ne "" && ![info exists gaveup]} {
        set cn {}
        dict for {net r} $R {
            foreach n [lindex $r 1] {
                if {![info exists socc($n)]} continue
                foreach o $socc($n) {
                    if {[string match keep:* $o] || [string match @* $o] || $o eq $net} continue
                    if {$net ni $cn} { lappend cn $net }
                    if {$o ni $cn} { lappend cn $o }
                }
            }
        }
        set cn [lsort $cn]
        set perms [batik::order::Perms [lrange $cn 0 4]]
        if {[llength $cn] > 5} { set perms [lmap p $perms { concat $p [lrange $cn 5 end] }] }
        set tried 0
        foreach p $perms {
            if {[incr tried] > [batik::t route repair]} break
            array unset s2; array set s2 [array get socc]
            set R2 $R
            foreach net $p { foreach sh [lindex [dict get $R2 $net] 0] { mark s2 $sh $ctx -1 } }
            set ok 1
            foreach net $p {
                set r [route_net $net [dict get $T $net] $ports $ctx sbl occ s2 hist -1]
                if {$r eq ""} { set ok 0; break }
                dict set R2 $net $r
                foreach sh [lindex $r 0] { mark s2 $sh $ctx }
            }
            if {$ok} { return [finish $R2 $ports $ctx] }
        }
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
    return [list fail $worst [concat $fixed [allshapes $R]] [info exists gaveup]]
}

# finish R PORTS CTX -> {ok NEWSHAPES PINS MET1NETS} from the nets' routes
proc batik::route::finish {R ports ctx} {
    set NX [dict get $ctx NX]; set NY [dict get $ctx NY]; set xs [dict get $ctx xs]; set ys [dict get $ctx ys]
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

proc batik::route::allshapes {R} {
    set out {}
    dict for {net r} $R { lappend out {*}[lindex $r 0] }
    return $out
}

# route_net NET TSETS PORTS CTX SB OCC SOCC HIST PRES -> {SHAPES FOOTPRINT PINNODE} | ""
proc batik::route::route_net {net tsets ports ctx sbn occn soccn histn pres} {
    upvar 1 $sbn sbl $occn occ $soccn socc $histn hist
    # only the keys used here (dict with on the whole context is slow)
    foreach v {NX NY xs ys usem1 pinkeep} { set $v [dict get $ctx $v] }
    set plane [expr {$NX*$NY}]
    set pinport [lsearch -inline -exact -nocase $ports $net]
    # this net's diffusion contact sites (layer 9 nodes of its terminals)
    set dcn [dict create]
    foreach ts $tsets { foreach n $ts { if {$n / $plane == 9} { dict set dcn [expr {$n % $plane}] 1 } } }
    set tree [lindex $tsets 0]
    set todo [lrange $tsets 1 end]
    set pathsall {}; set pshapes {}
    set pinnode ""
    while {1} {
        array unset tgt
        set ci 0
        foreach ts $todo { foreach n $ts { set tgt($n) $ci }; incr ci }
        if {$ci == 0} {
            if {$pinport eq "" || $pinnode ne ""} break
            foreach n [pin_nodes $net $ctx sbl occ] { set tgt($n) pin }
            if {[array size tgt] == 0} { unmark_cuts socc $pshapes $ctx; return "" }
        }
        set r [dijkstra $tree tgt $net $ctx sbl occ socc hist $pres $dcn]
        if {$r eq ""} { unmark_cuts socc $pshapes $ctx; return "" }
        lassign $r hit path
        lappend pathsall $path
        # this path's cuts are obstacles to the net's later paths (cut
        # spacing holds between cuts of one net too); unmarked below, the
        # caller marks the whole net
        set psh [path_shapes $path $net $ctx]
        lappend pshapes {*}$psh
        foreach sh $psh { if {[lindex $sh 0] in {mcon polycont ndiffc pdiffc}} { mark socc $sh $ctx } }
        foreach n $path { lappend tree [lindex $n 0] }
        if {$tgt($hit) eq "pin"} {
            set pinnode $hit
        } else {
            set c $tgt($hit)
            foreach n [lindex $todo $c] { lappend tree $n }
            set todo [lreplace $todo $c $c]
        }
    }
    unmark_cuts socc $pshapes $ctx
    set shapes $pshapes; set fp {}
    foreach p $pathsall {
        set prevL -1
        foreach nn $p {
            lassign $nn n ori
            lappend fp $n
            set L [expr {$n / $plane}]
            if {$prevL >= 0 && $L != $prevL} {
                set b [expr {$n % $plane}]
                if {max($L,$prevL) == 9} {
                    lappend fp [expr {$b+($ori eq "h" ? 8 : 3)*$plane}] [expr {$b+5*$plane}]
                } elseif {min($L,$prevL) == 0 && max($L,$prevL) == 1} {
                    lappend fp [expr {$b+($ori eq "h" ? 8 : 3)*$plane}] [expr {$b+4*$plane}] [expr {$b+5*$plane}]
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
proc batik::route::unmark_cuts {soccn shapes ctx} {
    upvar 1 $soccn socc
    foreach sh $shapes { if {[lindex $sh 0] in {mcon polycont ndiffc pdiffc}} { mark socc $sh $ctx -1 } }
}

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
# layers (li, poly, met1); 3-5 say where a polycont's li pad (up-down), poly
# pad and cut (any licon) would violate spacing; 6-7 the same for an mcon's
# met1 pad and cut; 8 a polycont's li pad left-right; 9 holds the diffusion
# contact sites (no wire).  A diffusion contact's li pad is a polycont's:
# layers 3 and 8 (whose static marks, polycont too near diffusion, it
# ignores).
proc batik::route::mark {occn s ctx {sign 1}} {
    upvar 1 $occn occ
    # the nodes a shape marks depend only on the shape and the grid (one
    # grid per route call): computed once, then replayed
    variable MK
    if {![dict exists $MK $s]} { dict set MK $s [mark_nodes $s $ctx] }
    if {$sign > 0} {
        foreach {n nn} [dict get $MK $s] { lappend occ($n) $nn }
    } else {
        foreach {n nn} [dict get $MK $s] {
            set i [lsearch -exact $occ($n) $nn]
            set occ($n) [lreplace $occ($n) $i $i]
        }
    }
}

proc batik::route::mark_nodes {s ctx} {
    set out {}
    # only the keys used here: `dict with` on the whole context is slow in
    # this, the router's most frequent call
    foreach v {pcl_x pcl_y pcp_x pcp_y mcp_x mcp_y lcb mcb lcs mcs xs ys NX NY vrows} { set $v [dict get $ctx $v] }
    array set hw [dict get $ctx hwl]; array set sp [dict get $ctx spl]
    lassign $s lay x1 y1 x2 y2 net
    switch -- $lay {
        li { set todo [list 0 [expr {$sp(0)+$hw(0)}] [expr {$sp(0)+$hw(0)}] $net $sp(0) \
                            3 [expr {$sp(0)+$pcl_x}] [expr {$sp(0)+$pcl_y}] $net $sp(0) \
                            8 [expr {$sp(0)+$pcl_y}] [expr {$sp(0)+$pcl_x}] $net $sp(0)] }
        poly { set todo [list 1 [expr {$sp(1)+$hw(1)}] [expr {$sp(1)+$hw(1)}] $net $sp(1) \
                              4 [expr {$sp(1)+$pcp_x}] [expr {$sp(1)+$pcp_y}] $net $sp(1)] }
        metal1 { set todo [list 2 [expr {$sp(2)+$hw(2)}] [expr {$sp(2)+$hw(2)}] $net $sp(2) \
                                6 [expr {$sp(2)+$mcp_x}] [expr {$sp(2)+$mcp_y}] $net $sp(2)] }
        m1keep { set todo [list 2 [expr {$sp(2)+$hw(2)}] [expr {$sp(2)+$hw(2)}] keep:$net $sp(2) \
                                6 [expr {$sp(2)+$mcp_x}] [expr {$sp(2)+$mcp_y}] keep:$net $sp(2)] }
        ndiffc - pdiffc - polycont { set todo [list 5 $lcb $lcb "@[expr {($x1+$x2)/2}],[expr {($y1+$y2)/2}]" $lcs] }
        mcon { set todo [list 7 $mcb $mcb "@[expr {($x1+$x2)/2}],[expr {($y1+$y2)/2}]" $mcs] }
        default { return {} }
    }
    # Magic checks spacing with the Euclidean metric (the kit's magicrc: drc
    # euclidean on), so a node diagonally off a corner is usable when the
    # corner-to-corner distance reaches the spacing S
    foreach {L bx by nn S} $todo {
        set hx [expr {$bx - $S}]; set hy [expr {$by - $S}]; set S2 [expr {$S * $S}]
        set ax1 [expr {$x1 - $bx}]; set ax2 [expr {$x2 + $bx}]
        set ay1 [expr {$y1 - $by}]; set ay2 [expr {$y2 + $by}]
        # grid lines strictly inside (a1, a2): xs and ys are sorted integers
        lassign [span $xs $ax1 $ax2] ix0 ix1
        lassign [span $ys $ay1 $ay2] iy0 iy1
        if {$ix0 > $ix1} continue
        set xsl [lrange $xs $ix0 $ix1]
        # via layers are asked about only in the rows where a via may sit
        set rows [expr {$L in {3 4 5 8} ? $vrows : {}}]
        for {set iy $iy0} {$iy <= $iy1} {incr iy} {
            if {$rows ne "" && ![lindex $rows $iy]} continue
            set n [expr {($L*$NY+$iy)*$NX + $ix0 - 1}]
            set y [lindex $ys $iy]
            set dy [expr {max($y1 - $y - $hy, $y - $hy - $y2)}]
            foreach x $xsl {
                incr n
                if {$dy > 0} {
                    set dx [expr {max($x1 - $x - $hx, $x - $hx - $x2)}]
                    if {$dx > 0 && $dx * $dx + $dy * $dy >= $S2} continue
                }
                lappend out $n $nn
            }
        }
    }
    return $out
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

# tables CTX -> dict: per grid node N of layers 0-2, lat: the moves along
# the layer {M COST {} ...} (x-1, x+1, y-1, y+1; cost = length x the layer's
# cost, li's x moves in the channel band at cost_li_chan_h); per position
# REM = N mod plane, xr/yr: its x and y, vpad: 1 where a polycont may sit
# (pad rows, pcx0 from the ends, pcxe where its npc leaves the band), vm1: 1
# where an mcon may (mcx0)
proc batik::route::tables {ctx} {
    foreach v {NX NY W xs ys wtl chy0 chy1 chh pcy0 pcy1 pcx0 pcxe mcx0} { set $v [dict get $ctx $v] }
    set k [dict get $ctx k]
    # a pad's npc: its cut grown by npc_enc_pcon; inside the cell's band?
    set npch [expr {[dict get $k licon] / 2 + [dict get $k npc_enc_pcon]}]
    set npc0 [dict get $k npc0]; set npc1 [dict get $k npc1]
    array set wt $wtl
    set plane [expr {$NX*$NY}]
    set xr {}; set yr {}; set vpad {}; set vm1 {}
    foreach y $ys {
        foreach x $xs {
            lappend xr $x; lappend yr $y
            set e [expr {$y - $npch >= $npc0 && $y + $npch <= $npc1 ? $pcx0 : $pcxe}]
            lappend vpad [expr {$y >= $pcy0 && $y <= $pcy1 && $x >= $e && $x <= $W - $e}]
            lappend vm1 [expr {$x >= $mcx0 && $x <= $W - $mcx0}]
        }
    }
    set lat {}
    for {set L 0} {$L < 3} {incr L} {
        for {set iy 0} {$iy < $NY} {incr iy} {
            set y [lindex $ys $iy]
            set wh [expr {$L == 0 && $y >= $chy0 && $y <= $chy1 ? $chh : $wt($L)}]
            for {set ix 0} {$ix < $NX} {incr ix} {
                set x [lindex $xs $ix]
                set n [expr {($L*$NY+$iy)*$NX+$ix}]
                set l {}
                if {$ix > 0} { lappend l [expr {$n-1}] [expr {($x - [lindex $xs $ix-1]) * $wh}] {} }
                if {$ix < $NX-1} { lappend l [expr {$n+1}] [expr {([lindex $xs $ix+1] - $x) * $wh}] {} }
                if {$iy > 0} { lappend l [expr {$n-$NX}] [expr {($y - [lindex $ys $iy-1]) * $wt($L)}] {} }
                if {$iy < $NY-1} { lappend l [expr {$n+$NX}] [expr {([lindex $ys $iy+1] - $y) * $wt($L)}] {} }
                lappend lat $l
            }
        }
    }
    return [dict create lat $lat xr $xr yr $yr vpad $vpad vm1 $vm1]
}

# dijkstra SOURCES TGTARRAY NET CTX SB OCC VOK -> {HITNODE PATH} or ""
proc batik::route::dijkstra {sources tgtn net ctx sbn occn soccn histn pres {dcn {}}} {
    upvar 1 $tgtn tgt $sbn sbl $occn occ $soccn socc $histn hist
    foreach v {NX NY W xs ys usem1 cpc cmc cdc dcin lat xr yr vpad vm1} { set $v [dict get $ctx $v] }
    set plane [expr {$NX*$NY}]
    array set dist {}; array set prev {}; array set bk {}; array set vori {}
    # A*: a node's key is its cost plus the L1 distance from it to the
    # targets' bounding box (every move costs at least its length: the
    # cheapest layer's cost is 1 per unit), so the first target reached is
    # still a cheapest one
    set tx0 $W; set tx1 0; set ty0 [lindex $ys end]; set ty1 0
    foreach t [array names tgt] {
        set rem [expr {$t % $plane}]
        set x [lindex $xs [expr {$rem % $NX}]]; set y [lindex $ys [expr {$rem / $NX}]]
        if {$x < $tx0} { set tx0 $x }; if {$x > $tx1} { set tx1 $x }
        if {$y < $ty0} { set ty0 $y }; if {$y > $ty1} { set ty1 $y }
    }
    set keys {}; set nk 0
    foreach s $sources {
        # with other nets' wires hard (PRES < 0), a terminal node they
        # cover is no start (negotiation counts it as a conflict instead)
        if {$pres < 0 && [info exists socc($s)] && [soft $s $net socc hist $pres] < 0} continue
        if {[info exists tgt($s)]} { return [list $s [list $s]] }
        set dist($s) 0; set prev($s) -1
        set rem [expr {$s % $plane}]
        set x [lindex $xs [expr {$rem % $NX}]]; set y [lindex $ys [expr {$rem / $NX}]]
        set h [expr {max(0, $tx0 - $x, $x - $tx1) + max(0, $ty0 - $y, $y - $ty1)}]
        set hh($s) $h
        if {![info exists bk($h)]} { heappush keys nk $h }
        lappend bk($h) $s
    }
    # the bucket keys in a binary min-heap: a sorted list costs a copy per
    # key, and a large cell's penalties make thousands of keys
    set knet keep:$net
    set hits ""
    while {$nk} {
        set c [heappop keys nk]
        set lst $bk($c); unset bk($c)
        foreach n $lst {
            if {$dist($n) + $hh($n) != $c} continue
            if {[info exists tgt($n)]} { set hits $n; break }
            set L [expr {$n / $plane}]
            set rem [expr {$n - $L * $plane}]
            set g $dist($n)
            set nb {}
            # diffusion contact: cut and li pad (v or h) between a cut site
            # (layer 9) and li
            if {$L == 9 || ($L == 0 && [dict exists $dcn $rem])} {
                set x [lindex $xr $rem]; set y [lindex $yr $rem]
                set v5 [expr {$rem+5*$plane}]
                if {(![info exists sbl($v5)] && (![info exists occ($v5)] || [lsearch -exact -not $occ($v5) $net] < 0))} {
                    set p5 [expr {[info exists socc($v5)] || [info exists hist($v5)] ? [soft $v5 $net socc hist $pres @$x,$y] : 0}]
                    # (the same li pad as a polycont's: layers 3 and 8, whose
                    # static marks -- polycont too near diffusion -- do not
                    # apply to a diffusion licon)
                    foreach {ori lv} {v 3 h 8} {
                        set v3 [expr {$rem+$lv*$plane}]
                        if {[info exists occ($v3)] && [lsearch -exact -not $occ($v3) $net] >= 0} continue
                        set p3 [expr {[info exists socc($v3)] || [info exists hist($v3)] ? [soft $v3 $net socc hist $pres] : 0}]
                        if {$p3 >= 0 && $p5 >= 0} {
                            lappend nb [expr {$L == 9 ? $rem : $rem + 9*$plane}] [expr {$cdc + [dict get $dcin $rem] + $p3 + $p5}] $ori
                        }
                    }
                }
            }
            # the moves along the layer (route's lat table)
            if {$L != 9} {
                if {$nb eq ""} { set nb [lindex $lat $n] } else { lappend nb {*}[lindex $lat $n] }
            }
            # (a via whose far node is already as cheap as the via's base
            # cost can only lose: its checks are skipped)
            set vm [expr {$L == 0 ? $n + $plane : $n - $plane}]
            if {$L < 2 && [lindex $vpad $rem] && !([info exists dist($vm)] && $dist($vm) <= $g + $cpc)} {
                set x [lindex $xr $rem]; set y [lindex $yr $rem]
                set b $rem
                set v4 [expr {$b+4*$plane}]; set v5 [expr {$b+5*$plane}]
                if {(![info exists sbl($v4)] && (![info exists occ($v4)] || [lsearch -exact -not $occ($v4) $net] < 0)) && (![info exists sbl($v5)] && (![info exists occ($v5)] || [lsearch -exact -not $occ($v5) $net] < 0))} {
                    set p4 [expr {[info exists socc($v4)] || [info exists hist($v4)] ? [soft $v4 $net socc hist $pres] : 0}]; set p5 [expr {[info exists socc($v5)] || [info exists hist($v5)] ? [soft $v5 $net socc hist $pres @$x,$y] : 0}]
                    # the pad's li runs up-down (v, layer 3) or left-right (h, layer 8)
                    foreach {ori lv} {v 3 h 8} {
                        set v3 [expr {$b+$lv*$plane}]
                        if {!(![info exists sbl($v3)] && (![info exists occ($v3)] || [lsearch -exact -not $occ($v3) $net] < 0))} continue
                        set p3 [expr {[info exists socc($v3)] || [info exists hist($v3)] ? [soft $v3 $net socc hist $pres] : 0}]
                        if {$p3 >= 0 && $p4 >= 0 && $p5 >= 0} {
                            lappend nb [expr {$L == 0 ? $n + $plane : $n - $plane}] [expr {$cpc + $p3 + $p4 + $p5}] $ori
                        }
                    }
                }
            }
            set vm [expr {$L == 0 ? $n + 2*$plane : $n - 2*$plane}]
            if {$usem1 && ($L == 0 || $L == 2) && [lindex $vm1 $rem] && !([info exists dist($vm)] && $dist($vm) <= $g + $cmc)} {
                set x [lindex $xr $rem]; set y [lindex $yr $rem]
                set b $rem
                set v6 [expr {$b+6*$plane}]; set v7 [expr {$b+7*$plane}]
                if {(![info exists sbl($v6)] && (![info exists occ($v6)] || [lsearch -exact -not $occ($v6) $net] < 0)) && (![info exists sbl($v7)] && (![info exists occ($v7)] || [lsearch -exact -not $occ($v7) $net] < 0))} {
                    set p6 [expr {[info exists socc($v6)] || [info exists hist($v6)] ? [soft $v6 $net socc hist $pres] : 0}]; set p7 [expr {[info exists socc($v7)] || [info exists hist($v7)] ? [soft $v7 $net socc hist $pres @$x,$y] : 0}]
                    if {$p6 >= 0 && $p7 >= 0} {
                        lappend nb [expr {$L == 0 ? $n + 2*$plane : $n - 2*$plane}] [expr {$cmc + $p6 + $p7}] m
                    }
                }
            }
            foreach {m w ori} $nb {
                set nc [expr {$g + $w}]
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
                set dist($m) $nc; set prev($m) $n; set vori($m) $ori
                if {![info exists hh($m)]} {
                    set mr [expr {$m % $plane}]
                    set mx [lindex $xr $mr]; set my [lindex $yr $mr]
                    set hh($m) [expr {max(0, $tx0 - $mx, $mx - $tx1) + max(0, $ty0 - $my, $my - $ty1)}]
                }
                set f [expr {$nc + $hh($m)}]
                if {![info exists bk($f)]} {
                    heappush keys nk $f
                }
                lappend bk($f) $m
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
    # path nodes; a node entered through a polycont carries its pad's
    # orientation: {NODE v|h}
    set path {}
    for {set n $hits} {$n >= 0} {set n $prev($n)} {
        lappend path [expr {[info exists vori($n)] && $vori($n) in {v h} ? [list $n $vori($n)] : $n}]
    }
    return [list $hits [lreverse $path]]
}

# heappush HEAPV NV K / heappop HEAPV NV -> K: a binary min-heap of integers
# in the first NV elements of a list variable (each in place: the list only
# grows, so no call copies it)
proc batik::route::heappush {hv nv k} {
    upvar 1 $hv h $nv n
    if {$n < [llength $h]} { lset h $n $k } else { lappend h $k }
    set i $n
    incr n
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        set pv [lindex $h $p]
        if {$pv <= $k} break
        lset h $i $pv; set i $p
    }
    lset h $i $k
}
proc batik::route::heappop {hv nv} {
    upvar 1 $hv h $nv n
    set top [lindex $h 0]
    incr n -1
    if {$n == 0} { return $top }
    set last [lindex $h $n]
    set i 0
    while {1} {
        set l [expr {2 * $i + 1}]
        if {$l >= $n} break
        set r [expr {$l + 1}]
        set c $l
        if {$r < $n && [lindex $h $r] < [lindex $h $l]} { set c $r }
        set cv [lindex $h $c]
        if {$cv >= $last} break
        lset h $i $cv; set i $c
    }
    lset h $i $last
    return $top
}

# path_shapes PATH NET CTX -> shapes (wire rects, via cuts and pads)
proc batik::route::path_shapes {path net ctx} {
    variable L2name
    dict with ctx {}
    array set hw $hwl
    set plane [expr {$NX*$NY}]
    set out {}
    set segs {}; set cur {}; set curL -1
    foreach nn $path {
        lassign $nn n ori
        set L [expr {$n / $plane}]
        set rem [expr {$n % $plane}]
        set x [lindex $xs [expr {$rem % $NX}]]; set y [lindex $ys [expr {$rem / $NX}]]
        if {$L != $curL && $cur ne ""} {
            lappend segs [list $curL $cur]
            set cur {}
            set lo [expr {min($L,$curL)}]; set hi [expr {max($L,$curL)}]
            if {$hi == 9} {
                lappend out {*}[dc_shapes $x $y $net $k $ori [dict get $ctx pcy]]
            } elseif {$lo == 0 && $hi == 1} {
                lappend out {*}[pc_shapes $x $y $net $k $ori]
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
        if {$L == 9} continue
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

# ORI v: the pad's li reaches li_enc_licon_1d beyond the cut up and down; h:
# left and right (li.5 asks it in one direction only)
proc batik::route::pc_shapes {x y net k {ori v}} {
    set hc [expr {[dict get $k licon] / 2}]
    set e1 [dict get $k li_enc_licon_1d]
    set ex [expr {$ori eq "h" ? $e1 : 0}]; set ey [expr {$ori eq "h" ? 0 : $e1}]
    set pe [dict get $k poly_enc_pcon]; set pe1 [dict get $k poly_enc_pcon_1d]
    list [list polycont [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net] \
         [list li [expr {$x-$hc-$ex}] [expr {$y-$hc-$ey}] [expr {$x+$hc+$ex}] [expr {$y+$hc+$ey}] $net] \
         [list poly [expr {$x-$hc-$pe}] [expr {$y-$hc-$pe1}] [expr {$x+$hc+$pe}] [expr {$y+$hc+$pe1}] $net]
}

# a diffusion contact's cut (n or p: below or above the pad row PCY) and li pad
proc batik::route::dc_shapes {x y net k ori pcy} {
    set hc [expr {[dict get $k licon] / 2}]
    set e1 [dict get $k li_enc_licon_1d]
    set ex [expr {$ori eq "h" ? $e1 : 0}]; set ey [expr {$ori eq "h" ? 0 : $e1}]
    set ct [batik::t rows [expr {$y < $pcy ? "n" : "p"}] diffc]
    list [list $ct [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net] \
         [list li [expr {$x-$hc-$ex}] [expr {$y-$hc-$ey}] [expr {$x+$hc+$ex}] [expr {$y+$hc+$ey}] $net]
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
                        if {![gap_open $g1 $f1 $g2 $f2 $rs]} continue
                        set alt [lmap r [lrange [poly_spans $f1 $f2 [expr {min($ay1,$by1)}] $mw] 1 end] { list $lay $g1 [lindex $r 0] $g2 [lindex $r 1] $net }]
                        lassign [lindex [poly_spans $f1 $f2 [expr {min($ay1,$by1)}] $mw] 0] f1 f2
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
                        if {![gap_open $f1 $g1 $f2 $g2 $rs]} continue
                        set alt [lmap r [lrange [poly_spans $f1 $f2 [expr {min($ax1,$bx1)}] $mw] 1 end] { list $lay [lindex $r 0] $g1 [lindex $r 1] $g2 $net }]
                        lassign [lindex [poly_spans $f1 $f2 [expr {min($ax1,$bx1)}] $mw] 0] f1 f2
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
    set difftypes [list ndiff pdiff [batik::t rows n magic] [batik::t rows p magic]]
    foreach t $shapes {
        set tl [lindex $t 0]
        dict lappend bylay [expr {$tl in $difftypes ? "diff" : $tl}] $t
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
                if {$lay eq "poly" && $tl in $difftypes} {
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

# open_notches SHAPES CTX -> {{LAYER NET {X1 Y1 X2 Y2}} ...}: the gaps
# between two shapes of one net on li, poly or met1 that are below the
# layer's spacing (side by side, or corner to corner by the Euclidean
# distance Magic uses) with empty space right across (gap_through): what
# Magic's spacing rules flag inside one net's wiring.  (A gap only partly
# crossed by the net's other shapes is judged by those shapes' own pairs.)
proc batik::route::open_notches {shapes ctx} {
    set k [dict get $ctx k]
    set sp [dict create li [dict get $k li_space] poly [dict get $k poly_space] metal1 [dict get $k m1_space]]
    set by [dict create]
    foreach sh $shapes {
        lassign $sh lay x1 y1 x2 y2 net
        if {[dict exists $sp $lay] && $net ne "*"} { dict lappend by $lay,$net [list $x1 $y1 $x2 $y2] }
    }
    set out {}
    dict for {key rs} $by {
        lassign [split $key ,] lay net
        set s [dict get $sp $lay]
        set rs [lsort -integer -index 0 $rs]
        set n [llength $rs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $rs $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $rs $j] bx1 by1 bx2 by2
                if {$bx1 - $ax2 >= $s} break
                set gx [expr {max($ax1,$bx1) - min($ax2,$bx2)}]
                set gy [expr {max($ay1,$by1) - min($ay2,$by2)}]
                if {$gx > 0 && $gx < $s && $gy < 0} {
                    set b [list [expr {min($ax2,$bx2)}] [expr {max($ay1,$by1)}] [expr {max($ax1,$bx1)}] [expr {min($ay2,$by2)}]]
                    set ax x
                } elseif {$gy > 0 && $gy < $s && $gx < 0} {
                    set b [list [expr {max($ax1,$bx1)}] [expr {min($ay2,$by2)}] [expr {min($ax2,$bx2)}] [expr {max($ay1,$by1)}]]
                    set ax y
                } elseif {$gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy < $s * $s} {
                    set b [list [expr {min($ax2,$bx2)}] [expr {min($ay2,$by2)}] [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
                    set ax xy
                } else continue
                if {![gap_through {*}$b $ax $rs]} continue
                # corner to corner: a notch only when both corners are the
                # net's outline corners (no shape of it runs on along a side
                # of the gap from either: the outline then just turns there)
                if {$ax eq "xy"} {
                    set dx [expr {$bx1 >= $ax2 ? 1 : -1}]; set dy [expr {$by1 >= $ay2 ? 1 : -1}]
                    set xa [expr {$dx > 0 ? $ax2 : $ax1}]; set ya [expr {$dy > 0 ? $ay2 : $ay1}]
                    set xb [expr {$dx > 0 ? $bx1 : $bx2}]; set yb [expr {$dy > 0 ? $by1 : $by2}]
                    if {![corner_free $xa $ya $dx $dy $rs] || ![corner_free $xb $yb [expr {-$dx}] [expr {-$dy}] $rs]} continue
                }
                lappend out [list $lay $net $b]
            }
        }
    }
    return $out
}

# poly_spans O1 O2 LO MW -> {{A B} ...}: the spans a poly notch filler may
# take along the facing edges of two shapes that overlap only over O1..O2
# (shorter than the min width MW; LO: the lower of the two shapes' low
# ends): flush with the overlap's high end, flush with its low end, then
# centred on it (not below LO).  A flush span ends where one of the two
# shapes ends (with poly_w wide shapes it is that shape's own span), so it
# makes no new jog; a centred one sticks out past both shapes by a few grid
# units, and the sliver notch that jog leaves beside the next shape is a
# poly.2 error no later pass closes.  The centred one alone was also often
# refused beside a diffusion (a jogged gate's stub and its pad beside a wider
# neighbour's stepped diffusion), which left the notch itself open.
proc batik::route::poly_spans {o1 o2 lo mw} {
    set c [expr {($o1 + $o2) / 2}]
    set a [expr {max($lo, $c - $mw/2)}]
    set out {}
    foreach r [list [list [expr {$o2 - $mw}] $o2] [list $o1 [expr {$o1 + $mw}]] [list $a [expr {$a + $mw}]]] {
        if {$r ni $out} { lappend out $r }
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
    if {![gap_open $x1 $y1 $x2 $y2 $rects]} { return {} }
    if {$axis eq "x"} {
        return [list [list $lay $x1 [expr {$y2 - $mw}] $x2 $y2 $net] [list $lay $x1 $y1 $x2 [expr {$y1 + $mw}] $net]]
    }
    return [list [list $lay [expr {$x2 - $mw}] $y1 $x2 $y2 $net] [list $lay $x1 $y1 [expr {$x1 + $mw}] $y2 $net]]
}

# corner_free X Y DX DY RECTS -> 1 when the grid units just beyond the corner
# X,Y of a shape, towards DX,DY (+1/-1) along each of its two sides, are
# outside every rect of RECTS (the corner is a convex corner of their union)
proc batik::route::corner_free {x y dx dy rects} {
    set pts [list [expr {$dx > 0 ? $x : $x - 1}] [expr {$dy > 0 ? $y - 1 : $y}] \
                  [expr {$dx > 0 ? $x - 1 : $x}] [expr {$dy > 0 ? $y : $y - 1}]]
    foreach {px py} $pts {
        foreach r $rects {
            lassign $r a1 b1 a2 b2
            if {$px >= $a1 && $px < $a2 && $py >= $b1 && $py < $b2} { return 0 }
        }
    }
    return 1
}

# gap_through X1 Y1 X2 Y2 AXIS RECTS -> 1 when RECTS leave a band of the
# box empty right across it: along x (AXIS x: some y-band of the box meets
# no rect), along y (AXIS y), or the whole box (AXIS xy: a corner-to-corner
# gap).
proc batik::route::gap_through {x1 y1 x2 y2 axis rects} {
    set in {}
    foreach r $rects {
        lassign $r a1 b1 a2 b2
        if {$a2 <= $x1 || $a1 >= $x2 || $b2 <= $y1 || $b1 >= $y2} continue
        lappend in $r
    }
    if {$in eq ""} { return 1 }
    if {$axis eq "xy"} { return 0 }
    # the bands across the gap: cut where a rect in the box starts or ends
    lassign [expr {$axis eq "x" ? [list 1 3 $y1 $y2] : [list 0 2 $x1 $x2]}] i1 i2 lo hi
    set cut [list $lo $hi]
    foreach r $in {
        foreach v [list [lindex $r $i1] [lindex $r $i2]] { if {$v > $lo && $v < $hi} { lappend cut $v } }
    }
    set cut [lsort -integer -unique $cut]
    foreach v [lrange $cut 0 end-1] {
        set hit 0
        foreach r $in {
            if {$v >= [lindex $r $i1] && $v < [lindex $r $i2]} { set hit 1; break }
        }
        if {!$hit} { return 1 }
    }
    return 0
}

# gap_open X1 Y1 X2 Y2 RECTS -> 1 when some unit square of the box is outside
# every rect of RECTS.  Checked on the cells cut by the rect edges inside the
# box (the same answer as square by square).
proc batik::route::gap_open {x1 y1 x2 y2 rects} {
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
    foreach x [lrange $cx 0 end-1] {
        foreach y [lrange $cy 0 end-1] {
            set hit 0
            foreach r $in {
                lassign $r a1 b1 a2 b2
                if {$x >= $a1 && $x < $a2 && $y >= $b1 && $y < $b2} { set hit 1; break }
            }
            if {!$hit} { return 1 }
        }
    }
    return 0
}
