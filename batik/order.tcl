# batik/order.tcl -- exact column ordering of the P and N rows.
#
#   batik::order::order NETLIST ?-exact auto|1|0? ?-beam N?  -> order dict
#       -exact auto (default): exact up to template order exact_max_devices,
#       beyond it beam search with a message on stderr; 1/0 force either
#       (forced 0 prints nothing).  -beam: states kept per layer (1000).
#
# Order dict (see batik/README.md):
#   columns {COL ...}      COL  = dict gate NET p SLOT n SLOT
#   SLOT    = {} or dict dev NAME left NET right NET
#   breaks N pbreaks N nbreaks N exact 1|0
#
# Break model: for each gate net with p pFETs and n nFETs, min(p,n) columns
# hold a pFET and an nFET of that gate (any pairing), the others stand alone
# (other slot empty).  Any device may be flipped.  In each row two consecutive
# devices (empty slots skipped) that do not share the net between them cost
# one break.  Objective: minimum P+N breaks; ties: fewer column boundaries at
# which any row breaks (breaks in both rows at the same boundary cost the
# width of one); then the first solution in a fixed enumeration order, so the
# result is deterministic.  The column count is fixed by the model
# (sum over gates of max(p,n)).
#
# Algorithm: forward dynamic programming over columns placed, one layer per
# column.  State = (set of devices placed, net at the right end of the last
# pFET, net at the right end of the last nFET).  Only those two nets matter
# for the cost of what follows, so the DP is exact over all pairings, orders
# and flips:
#   * pairing is folded into the DP: from the set of placed devices of a gate
#     the number of stand-alone devices already used follows (every device of
#     the minority row is paired), so a column may be a pair (any unplaced p
#     and n of one gate) or a single device of the majority row while that
#     gate's quota of singles lasts;
#   * devices that are interchangeable (same row, gate and {drain,source})
#     are placed in file order only (a canonical representative; exact).
#   * pruning that keeps exactness: within a layer a state is dropped when
#     another state with the same placed set is cheaper by more than its end
#     nets could ever recover (Dominance); above 8 devices a narrow beam pass
#     gives an upper bound and states whose cost plus a lower bound (per row:
#     Euler trails of the unplaced devices - 1, batik::graph::trails_of)
#     exceeds it are dropped;
#   * with no gate in both rows the rows are independent and are ordered
#     one at a time.
# Above template `order exact_max_devices` devices the same DP is run as a
# beam search (best -beam states per layer); the result has exact 0 and a
# message goes to stderr.  Measured (tclsh 8.6): the 16-device case 0.04 s;
# forced exact 24 devices 0.5-0.7 s, 30 devices (xor4_1) 5.9 s.  Slowest
# inputs are those with many devices whose gate drives one row only (10-14
# such devices among 16: 2-4.5 s), since the two rows' subsets multiply.

namespace eval batik::order {
    namespace export order breaks_of

    # order: the DP's order, or the sub-circuit concatenation (clustered)
    # when that has the same breaks and a shorter total net span: the DP
    # breaks ties by enumeration order and may interleave independent
    # sub-circuits so that their nets cross (eq2_1 did not route that way).
    proc order {netlist args} {
        set o [Order $netlist {*}$args]
        set cc [clustered $netlist]
        if {$cc eq ""} { return $o }
        lassign [breaks_of $cc] pb nb
        # an exact order's breaks must be matched; a beam order's (not proven
        # minimal) must not be exceeded
        if {[dict get $o exact] == 1 ? $pb + $nb != [dict get $o breaks] : $pb + $nb > [dict get $o breaks]} { return $o }
        # kept only when it at least halves the span (an interleaving DP
        # order); for smaller gains the DP's order routed narrower (measured
        # on xnor2_1: span 31 -> 21 but 9 -> 11 sites)
        if {2 * [Span $cc {VPWR VGND}] > [Span [dict get $o columns] {VPWR VGND}]} { return $o }
        return [dict merge $o [dict create columns $cc breaks [expr {$pb + $nb}] pbreaks $pb nbreaks $nb]]
    }

    proc Order {netlist args} {
        set opt [dict merge {-exact auto -beam 1000} $args]
        set devs {}
        foreach dev [dict get $netlist devices] {
            if {[dict get $dev type] in {p n}} { lappend devs $dev }
        }
        set ndev [llength $devs]
        set maxd [batik::t order exact_max_devices]
        set exact [dict get $opt -exact]
        set auto [expr {$exact eq "auto"}]
        if {$auto} { set exact [expr {$ndev <= $maxd}] }
        set beam [dict get $opt -beam]
        if {$auto && !$exact} {
            set cname [expr {[dict exists $netlist cell] ? [dict get $netlist cell] : "?"}]
            puts stderr "batik order: $cname has $ndev devices (> exact_max_devices $maxd): heuristic beam search (width $beam), exact 0 -- breaks may exceed the minimum"
        }

        # ---- index devices, nets, gates, interchangeable classes
        set netid [dict create]
        set gates {}
        set classLast [dict create]
        for {set i 0} {$i < $ndev} {incr i} {
            set dev [lindex $devs $i]
            set type($i) [dict get $dev type]
            set gu [string toupper [dict get $dev g]]
            if {$gu ni $gates} {
                lappend gates $gu
                set gp($gu) {}; set gn($gu) {}
                set gname($gu) [dict get $dev g]
            }
            if {$type($i) eq "p"} { lappend gp($gu) $i } else { lappend gn($gu) $i }
            set d [dict get $dev d]; set s [dict get $dev s]
            set du [string toupper $d]; set su [string toupper $s]
            foreach u [list $du $su] {
                if {![dict exists $netid $u]} { dict set netid $u [dict size $netid] }
            }
            set di [dict get $netid $du]; set si [dict get $netid $su]
            # orientations: {leftId rightId leftNet rightNet}; unflipped: left = drain
            set ors($i) [list [list $di $si $d $s]]
            if {$di != $si} { lappend ors($i) [list $si $di $s $d] }
            set ck [list $type($i) $gu [lsort [list $du $su]]]
            set prev($i) [expr {[dict exists $classLast $ck] ? [dict get $classLast $ck] : -1}]
            dict set classLast $ck $i
            set bit($i) [expr {1 << $i}]
            set nets($i) [list $di $si]
        }
        set ncol 0
        foreach g $gates {
            incr ncol [expr {max([llength $gp($g)], [llength $gn($g)])}]
        }
        # No gate with devices in both rows: nothing couples the rows, so
        # each row is ordered on its own (exact, and avoids the product of
        # the two rows' subsets); P columns first, then N.
        set coupled 0; set rows {}
        foreach g $gates {
            if {[llength $gp($g)] && [llength $gn($g)]} { set coupled 1 }
        }
        foreach i [array names type] { dict set rows $type($i) 1 }
        if {!$coupled && [dict size $rows] == 2} {
            set cols {}
            foreach row {p n} {
                set sub $netlist
                set ds {}
                foreach d $devs { if {[dict get $d type] eq $row} { lappend ds $d } }
                dict set sub devices $ds
                set o [order $sub -exact [expr {$exact ? 1 : 0}] -beam $beam]
                lappend cols {*}[dict get $o columns]
            }
            lassign [breaks_of $cols] pb nb
            return [dict create columns $cols breaks [expr {$pb + $nb}] \
                        pbreaks $pb nbreaks $nb exact [expr {$exact ? 1 : 0}]]
        }
        set W [expr {$ncol + 1}]          ;# one break outweighs all gap ties

        # ---- bounds: remaining breaks >= (trails of the unplaced devices) - 1
        # per row (Euler trail count, batik::graph::trails_of).  An upper
        # bound comes from a narrow beam pass; the exact pass then drops
        # states whose cost plus bound exceeds it (never an optimal one).
        set ub ""
        if {$ndev > 8} {
            lassign [Search $ncol $W 0 64 "" trans back gates gp gn prev bit ors nets] - ub
        }
        lassign [Search $ncol $W $exact $beam $ub trans back gates gp gn prev bit ors nets] bestk bestc
        if {$bestk eq "" && $ndev > 0} { error "batik order: no complete ordering found (internal)" }
        # ---- reconstruct
        set specs {}
        set key $bestk
        while {$key ne "" && $key ne "0,-1,-1"} {
            lassign $back($key) key spec
            lappend specs $spec
        }
        set columns {}
        foreach spec [lreverse $specs] {
            lassign $spec pi po ni no
            set col [dict create gate {} p {} n {}]
            foreach {row i o} [list p $pi $po n $ni $no] {
                if {$i < 0} { continue }
                lassign [lindex $ors($i) $o] - - l r
                dict set col $row [dict create dev [dict get [lindex $devs $i] name] left $l right $r]
                dict set col gate [dict get [lindex $devs $i] g]
            }
            lappend columns $col
        }
        lassign [breaks_of $columns] pb nb
        return [dict create columns $columns breaks [expr {$pb + $nb}] \
                    pbreaks $pb nbreaks $nb exact [expr {$exact ? 1 : 0}]]
    }

    # Search: one layered DP pass.  EXACT 0 keeps the best BEAM states per
    # layer.  UB ("" = none) drops states with cost + bound > UB.  Fills the
    # caller's back() array; returns {bestKey bestCost}.
    proc Search {ncol W exact beam ub transV backV gatesV gpV gnV prevV bitV orsV netsV} {
        upvar 1 $transV trans $backV back $gatesV gates $gpV gp $gnV gn \
            $prevV prev $bitV bit $orsV ors $netsV nets
        array unset back
        set layer [dict create "0,-1,-1" 0]
        for {set k 0} {$k < $ncol} {incr k} {
            set next [dict create]
            dict for {key c} $layer {
                lassign [split $key ,] mask pn nn
                if {![info exists trans($mask)]} {
                    set trans($mask) [Transitions $mask gates gp gn prev bit ors]
                }
                foreach t $trans($mask) {
                    lassign $t nmask pl pr nl nr spec
                    if {$pl == -2} {
                        set np $pn; set pb 0
                    } else {
                        set np $pr; set pb [expr {$pn >= 0 && $pn != $pl}]
                    }
                    if {$nl == -2} {
                        set nq $nn; set nb 0
                    } else {
                        set nq $nr; set nb [expr {$nn >= 0 && $nn != $nl}]
                    }
                    set c2 [expr {$c + $W * ($pb + $nb) + ($pb || $nb)}]
                    if {$ub ne ""} {
                        if {![info exists lb($nmask)]} {
                            set lb($nmask) [expr {$W * [Bound $nmask bit nets gp gn gates]}]
                        }
                        if {$c2 + $lb($nmask) > $ub} { continue }
                    }
                    set k2 "$nmask,$np,$nq"
                    if {![dict exists $next $k2] || $c2 < [dict get $next $k2]} {
                        dict set next $k2 $c2
                        set back($k2) [list $key $spec]
                    }
                }
            }
            set next [Dominance $next $W]
            if {!$exact && [dict size $next] > $beam} {
                set l {}
                dict for {kk cc} $next { lappend l [list $kk $cc] }
                set next [dict create]
                foreach e [lrange [lsort -integer -index 1 $l] 0 [expr {$beam - 1}]] {
                    dict set next {*}$e
                }
            }
            set layer $next
        }
        # best final state (first in enumeration order on ties); every state
        # of the last layer has all devices placed
        set bestk ""; set bestc ""
        dict for {key c} $layer {
            if {$bestc eq "" || $c < $bestc} { set bestc $c; set bestk $key }
        }
        return [list $bestk $bestc]
    }

    # Bound MASK -> lower bound on the breaks still to come: per row, the
    # unplaced devices need at least trails_of(them) runs.
    proc Bound {mask bitV netsV gpV gnV gatesV} {
        upvar 1 $bitV bit $netsV nets $gpV gp $gnV gn $gatesV gates
        set b 0
        foreach rowV {gp gn} {
            set e {}
            foreach g $gates {
                foreach i [set ${rowV}($g)] {
                    if {!($mask & $bit($i))} { lappend e $nets($i) }
                }
            }
            set t [batik::graph::trails_of $e]
            if {$t > 1} { incr b [expr {$t - 1}] }
        }
        return $b
    }

    # Dominance pruning within one layer (exact).  For one placed set, a
    # state whose P (N) end net differs from another's can cost at most one
    # P (N) break plus one boundary more in any continuation, i.e. W+1.  So a
    # state is dropped when another state of the same set is cheaper by at
    # least (W+1) per differing end net; ties with the dropped state are
    # never better than what is kept.  The kept states keep their order.
    proc Dominance {layer W} {
        set D [expr {$W + 1}]
        foreach {key c} $layer {
            lassign [split $key ,] m p n
            if {![info exists bm($m)] || $c < $bm($m)} { set bm($m) $c }
            if {![info exists bp($m,$p)] || $c < $bp($m,$p)} { set bp($m,$p) $c }
            if {![info exists bn($m,$n)] || $c < $bn($m,$n)} { set bn($m,$n) $c }
        }
        set out [dict create]
        foreach {key c} $layer {
            lassign [split $key ,] m p n
            if {$c >= $bm($m) + 2 * $D && $c > $bm($m)} { continue }
            if {$c >= $bp($m,$p) + $D && $c > $bp($m,$p)} { continue }
            if {$c >= $bn($m,$n) + $D && $c > $bn($m,$n)} { continue }
            dict set out $key $c
        }
        return $out
    }

    # Column transitions available from a placed-set MASK: list of
    # {newmask pl pr nl nr spec}; pl/nl = -2 for an empty slot;
    # spec = {pi porient ni norient} (-1 for empty).
    proc Transitions {mask gatesV gpA gnA prevA bitA orsA} {
        upvar 1 $gatesV gates $gpA gp $gnA gn $prevA prev $bitA bit $orsA ors
        set out {}
        foreach g $gates {
            set ap {}; set an {}; set cp 0; set cn 0
            foreach i $gp($g) {
                if {$mask & $bit($i)} { incr cp; continue }
                if {$prev($i) < 0 || ($mask & $bit($prev($i)))} { lappend ap $i }
            }
            foreach i $gn($g) {
                if {$mask & $bit($i)} { incr cn; continue }
                if {$prev($i) < 0 || ($mask & $bit($prev($i)))} { lappend an $i }
            }
            set P [llength $gp($g)]; set N [llength $gn($g)]
            # pairs
            foreach i $ap {
                foreach j $an {
                    set nm [expr {$mask | $bit($i) | $bit($j)}]
                    set po 0
                    foreach oi $ors($i) {
                        set no 0
                        foreach oj $ors($j) {
                            lappend out [list $nm [lindex $oi 0] [lindex $oi 1] \
                                             [lindex $oj 0] [lindex $oj 1] [list $i $po $j $no]]
                            incr no
                        }
                        incr po
                    }
                }
            }
            # singles of the majority row, within that gate's quota
            if {$P > $N && $cp - $cn < $P - $N} {
                foreach i $ap {
                    set nm [expr {$mask | $bit($i)}]
                    set po 0
                    foreach oi $ors($i) {
                        lappend out [list $nm [lindex $oi 0] [lindex $oi 1] -2 -2 [list $i $po -1 0]]
                        incr po
                    }
                }
            }
            if {$N > $P && $cn - $cp < $N - $P} {
                foreach j $an {
                    set nm [expr {$mask | $bit($j)}]
                    set no 0
                    foreach oj $ors($j) {
                        lappend out [list $nm -2 -2 [lindex $oj 0] [lindex $oj 1] [list -1 0 $j $no]]
                        incr no
                    }
                }
            }
        }
        return $out
    }

    # breaks_of COLUMNS -> {pbreaks nbreaks}, counted from the columns alone
    # (nets compared case-insensitively, empty slots skipped).
    proc breaks_of {columns} {
        set res {}
        foreach row {p n} {
            set last ""; set b 0; set first 1
            foreach col $columns {
                set s [dict get $col $row]
                if {$s eq ""} { continue }
                if {!$first && $last ne [string toupper [dict get $s left]]} { incr b }
                set first 0
                set last [string toupper [dict get $s right]]
            }
            lappend res $b
        }
        return $res
    }

    proc Mirror {cols} {
        set out {}
        foreach col [lreverse $cols] {
            foreach row {p n} {
                set x [dict get $col $row]
                if {$x ne ""} {
                    set l [dict get $x left]
                    dict set x left [dict get $x right]; dict set x right $l
                    dict set col $row $x
                }
            }
            lappend out $col
        }
        return $out
    }

    proc Perms {l} {
        if {[llength $l] <= 1} { return [list $l] }
        set out {}
        foreach x $l {
            foreach p [Perms [lsearch -all -inline -not -exact $l $x]] { lappend out [linsert $p 0 $x] }
        }
        return $out
    }

    proc Span {cols power} {
        set i 0
        foreach col $cols {
            lappend at([string toupper [dict get $col gate]]) [expr {2*$i}]
            foreach row {p n} {
                set x [dict get $col $row]
                if {$x eq ""} continue
                lappend at([string toupper [dict get $x left]]) [expr {2*$i-1}]
                lappend at([string toupper [dict get $x right]]) [expr {2*$i+1}]
            }
            incr i
        }
        set s 0
        foreach n [array names at] {
            if {$n in $power} continue
            set l [lsort -integer $at($n)]
            incr s [expr {[lindex $l end] - [lindex $l 0]}]
        }
        return $s
    }

    # Find UPARRAY I -> the union-find root of I (for clustered)
    proc Find {upV i} { upvar 1 $upV up; while {$up($i) != $i} { set i $up($i) }; return $i }

    # clustered NETLIST -> COLUMNS or "" : the devices split into sub-circuits
    # joined by no diffusion net other than the rails; each is ordered on its
    # own (exact DP) and the pieces are concatenated in the order and
    # orientation with the fewest breaks, then the least net span.  "" when
    # there is one sub-circuit only, or more than 6 (6! orders x 2^6 flips,
    # about 3 s).  The caller keeps it only if its breaks equal the exact
    # minimum, or do not exceed a beam search's.
    proc clustered {netlist {power {VPWR VGND}}} {
        set devs [dict get $netlist devices]
        set n [llength $devs]
        for {set i 0} {$i < $n} {incr i} { set up($i) $i }
        set owner [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set d [lindex $devs $i]
            foreach t {d s} {
                set net [string toupper [dict get $d $t]]
                if {$net in $power} continue
                if {[dict exists $owner $net]} {
                    set a [Find up $i]; set b [Find up [dict get $owner $net]]
                    if {$a != $b} { set up($a) $b }
                } else { dict set owner $net $i }
            }
        }
        set comps [dict create]
        for {set i 0} {$i < $n} {incr i} { dict lappend comps [Find up $i] [lindex $devs $i] }
        # the pairing model needs min(p,n) pairs per gate: a gate whose
        # pFETs and nFETs fall in different sub-circuits could not pair
        foreach d $devs {
            set g [string toupper [dict get $d g]]
            dict incr tot($g) [dict get $d type]
        }
        foreach g [array names tot] {
            set need [expr {min([expr {[dict exists $tot($g) p] ? [dict get $tot($g) p] : 0}], [expr {[dict exists $tot($g) n] ? [dict get $tot($g) n] : 0}])}]
            set have 0
            dict for {r ds} $comps {
                set np 0; set nn 0
                foreach d $ds {
                    if {[string toupper [dict get $d g]] ne $g} continue
                    if {[dict get $d type] eq "p"} { incr np } else { incr nn }
                }
                incr have [expr {min($np, $nn)}]
            }
            if {$have != $need} { return "" }
        }
        set k [dict size $comps]
        if {$k < 2 || $k > 6} { return "" }
        set pieces {}
        dict for {r ds} $comps {
            set sub $netlist
            dict set sub devices $ds
            lappend pieces [dict get [Order $sub -exact 1] columns]
        }
        set best ""; set bestb ""; set bests ""
        foreach perm [Perms [lrange {0 1 2 3 4 5} 0 [expr {$k-1}]]] {
            for {set m 0} {$m < (1 << $k)} {incr m} {
                set cols {}; set i 0
                foreach pi $perm {
                    set pc [lindex $pieces $pi]
                    if {($m >> $i) & 1} { set pc [Mirror $pc] }
                    lappend cols {*}$pc
                    incr i
                }
                lassign [breaks_of $cols] pb nb
                set b [expr {$pb + $nb}]
                set sp [Span $cols $power]
                if {$best eq "" || $b < $bestb || ($b == $bestb && $sp < $bests)} {
                    set best $cols; set bestb $b; set bests $sp
                }
            }
        }
        return $best
    }
}

# alternatives NETLIST BREAKS -nodes N -> list of COLUMNS: every column order
# with BREAKS (P+N) breaks at most, over all pairings, orders and flips,
# one of each mirror pair, in a fixed enumeration order.  The ordering DP
# keeps one order among equals; the layout stage ranks these by the width
# and routing they allow.  A search node is one column prefix; past N nodes
# the search stops with what it has (a bound by count: the same list on
# every machine).
namespace eval batik::order {
    proc alternatives {netlist maxb args} {
        set opt [dict merge {-nodes 200000} $args]
        variable A_devs; variable A_res; variable A_keys; variable A_nodes; variable A_max
        set A_devs {}
        foreach d [dict get $netlist devices] {
            if {[dict get $d type] in {p n}} { lappend A_devs $d }
        }
        set A_res {}; set A_keys [dict create]; set A_nodes 0; set A_max [dict get $opt -nodes]
        # interchangeable devices (row, gate, {d s}, w, nf, m) go in file order
        set cls {}
        foreach d $A_devs {
            set ds [lsort [list [string toupper [dict get $d d]] [string toupper [dict get $d s]]]]
            lappend cls [list [dict get $d type] [string toupper [dict get $d g]] $ds [dict get $d w] [dict get $d nf] [dict get $d m]]
        }
        set used [lrepeat [llength $A_devs] 0]
        ADfs $used $cls {} "" "" 0 $maxb
        return $A_res
    }

    # one column more: gate G's pair, or a single device of the row that
    # has more of G left
    proc ADfs {used cls cols pend nend b maxb} {
        variable A_devs; variable A_res; variable A_keys; variable A_nodes; variable A_max
        if {[incr A_nodes] > $A_max} { return }
        set nd [llength $A_devs]
        if {[lsearch -exact $used 0] < 0} {
            set key [AKey $cols]; set mkey [AKey [Mirror $cols]]
            if {![dict exists $A_keys $key] && ![dict exists $A_keys $mkey]} {
                dict set A_keys $key 1
                lappend A_res $cols
            }
            return
        }
        # remaining per gate and row
        set rem [dict create]
        for {set i 0} {$i < $nd} {incr i} {
            if {[lindex $used $i]} continue
            set d [lindex $A_devs $i]
            dict incr rem "[string toupper [dict get $d g]],[dict get $d type]"
        }
        set gates {}
        foreach d $A_devs { lappend gates [string toupper [dict get $d g]] }
        foreach g [lsort -unique $gates] {
            set rp [expr {[dict exists $rem $g,p] ? [dict get $rem $g,p] : 0}]
            set rn [expr {[dict exists $rem $g,n] ? [dict get $rem $g,n] : 0}]
            if {$rp + $rn == 0} continue
            set ps [ACands $used $cls $g p]
            set ns [ACands $used $cls $g n]
            set opts {}
            if {$rp > 0 && $rn > 0} { foreach a $ps { foreach c $ns { lappend opts [list $a $c] } } }
            if {$rp > $rn} { foreach a $ps { lappend opts [list $a ""] } }
            if {$rn > $rp} { foreach c $ns { lappend opts [list "" $c] } }
            foreach o $opts {
                lassign $o ip in
                foreach fp [expr {$ip eq "" ? {0} : {0 1}}] {
                    foreach fn [expr {$in eq "" ? {0} : {0 1}}] {
                        set col [dict create gate $g p {} n {}]
                        set nb $b; set pe $pend; set ne $nend; set u $used
                        foreach {row i f} [list p $ip $fp n $in $fn] {
                            if {$i eq ""} continue
                            set d [lindex $A_devs $i]
                            set l [dict get $d d]; set r [dict get $d s]
                            if {$f} { set t $l; set l $r; set r $t }
                            dict set col $row [dict create dev [dict get $d name] left $l right $r]
                            set e [expr {$row eq "p" ? $pe : $ne}]
                            if {$e ne "" && $e ne [string toupper $l]} { incr nb }
                            if {$row eq "p"} { set pe [string toupper $r] } else { set ne [string toupper $r] }
                            lset u $i 1
                        }
                        if {$nb > $maxb} continue
                        ADfs $u $cls [concat $cols [list $col]] $pe $ne $nb $maxb
                    }
                }
            }
        }
    }

    # unplaced devices of gate G in ROW, the first of each class only
    proc ACands {used cls g row} {
        variable A_devs
        set seen {}; set out {}
        for {set i 0} {$i < [llength $A_devs]} {incr i} {
            if {[lindex $used $i]} continue
            set c [lindex $cls $i]
            if {[lindex $c 0] ne $row || [lindex $c 1] ne $g || $c in $seen} continue
            lappend seen $c; lappend out $i
        }
        return $out
    }

    proc AKey {cols} {
        set k {}
        foreach c $cols {
            lappend k [dict get $c gate]
            foreach row {p n} {
                set s [dict get $c $row]
                lappend k [expr {$s eq "" ? "-" : "[dict get $s dev]:[string toupper [dict get $s left]]"}]
            }
        }
        return $k
    }
}
