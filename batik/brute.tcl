# batik/brute.tcl -- independent brute-force oracle for the break minimum.
# Used by the tests only.  Shares no code with order.tcl on purpose.
#
#   batik::brute::min_breaks NETLIST ?-nodes N? ?-bound K?
#       -> minimum P+N breaks
#   batik::brute::nodes -> search nodes the last min_breaks visited
#
# -bound K: the caller holds a solution with K breaks that it has checked
# itself; the search then only looks for something strictly better and
# returns K if there is none (a proof of optimality, much faster).
#
# Plain enumeration: every pairing of pFETs with nFETs of the same gate
# (min(p,n) pairs per gate, the rest stand alone), every permutation of the
# resulting columns, every flip of every device.  Flips are enumerated
# implicitly: for a row prefix we keep, for each possible right-end net, the
# least breaks of any flip choice that ends there (which is exactly the
# minimum over all flips of the prefix).  Pruning is plain branch and
# bound: a prefix is dropped when its cost plus a lower bound for the rest
# cannot beat the best found; the bound for a row is (number of trails the
# not-yet-placed devices of that row need) - 1, from the Euler trail count
# of their multigraph (per connected component max(1, odd-degree nodes/2)):
# those devices form at least that many runs, and runs after the prefix are
# separated by breaks.  A column identical to one already tried at the same
# position is skipped.
# A search node is one call of Permute (one column prefix, pruned or not).
# With -nodes N the search stops when it would visit node N+1 and raises an
# error with errorcode {BATIK BRUTE NODES}: a bound by count, so a run either
# finishes or fails the same way on every machine and load.

namespace eval batik::brute {
    variable best
    variable maxnodes
    variable calls 0

    proc min_breaks {netlist args} {
        variable best
        variable maxnodes
        variable calls
        foreach k [dict keys $args] {
            if {$k ni {-nodes -bound}} { error "brute force: unknown option $k" }
        }
        set maxnodes [expr {[dict exists $args -nodes] ? [dict get $args -nodes] : 0}]
        if {![string is integer -strict $maxnodes] || $maxnodes < 0} {
            error "brute force: -nodes must be a count >= 0 (0: no bound), not '$maxnodes'"
        }
        set calls 0
        # gate -> {pdevs ndevs}; device = {A B} (upper-case diffusion nets)
        set byGate [dict create]
        foreach d [dict get $netlist devices] {
            set ty [dict get $d type]
            if {$ty ne "p" && $ty ne "n"} { continue }
            set g [string toupper [dict get $d g]]
            if {![dict exists $byGate $g]} { dict set byGate $g [dict create p {} n {}] }
            set dv [list [string toupper [dict get $d d]] [string toupper [dict get $d s]]]
            dict with byGate $g { lappend $ty $dv }
        }
        set best [expr {[dict exists $args -bound] ? [dict get $args -bound] : 1000000}]
        Pairings [dict values $byGate] {}
        return $best
    }

    # Enumerate pairings gate by gate; COLS = columns so far, each {PDEV NDEV}
    # where an absent device is {}.
    proc Pairings {gates cols} {
        if {![llength $gates]} {
            Permute $cols {} {}
            return
        }
        set rest [lrange $gates 1 end]
        set P [dict get [lindex $gates 0] p]
        set N [dict get [lindex $gates 0] n]
        if {[llength $P] >= [llength $N]} {
            foreach sel [Arrangements [llength $P] [llength $N]] {
                set c $cols
                set used {}
                foreach ni [Range [llength $N]] pi $sel {
                    lappend c [list [lindex $P $pi] [lindex $N $ni]]
                    lappend used $pi
                }
                foreach pi [Range [llength $P]] {
                    if {$pi ni $used} { lappend c [list [lindex $P $pi] {}] }
                }
                Pairings $rest $c
            }
        } else {
            foreach sel [Arrangements [llength $N] [llength $P]] {
                set c $cols
                set used {}
                foreach pi [Range [llength $P]] ni $sel {
                    lappend c [list [lindex $P $pi] [lindex $N $ni]]
                    lappend used $ni
                }
                foreach ni [Range [llength $N]] {
                    if {$ni ni $used} { lappend c [list {} [lindex $N $ni]] }
                }
                Pairings $rest $c
            }
        }
    }

    # search nodes the last min_breaks visited (as many as it needs to finish
    # when it returned; the bound + 1 when it raised BATIK BRUTE NODES)
    proc nodes {} {
        variable calls
        return $calls
    }

    proc Range {n} {
        set r {}
        for {set i 0} {$i < $n} {incr i} { lappend r $i }
        return $r
    }

    # All ordered selections of K distinct indices out of 0..N-1.
    proc Arrangements {n k} {
        if {$k == 0} { return [list {}] }
        set out {}
        foreach a [Arrangements $n [expr {$k - 1}]] {
            for {set i 0} {$i < $n} {incr i} {
                if {$i ni $a} { lappend out [concat $a $i] }
            }
        }
        return $out
    }

    # Extend a row state (dict rightNet -> least breaks; empty = nothing yet)
    # by device DEV (or leave it if DEV is {}).
    proc Extend {state dev} {
        if {$dev eq ""} { return $state }
        lassign $dev a b
        set out [dict create]
        foreach {l r} [list $a $b $b $a] {
            if {![dict size $state]} {
                set c 0
            } else {
                set c 1000000
                dict for {net v} $state {
                    set x [expr {$v + ($net ne $l)}]
                    if {$x < $c} { set c $x }
                }
            }
            if {![dict exists $out $r] || $c < [dict get $out $r]} { dict set out $r $c }
        }
        return $out
    }

    # Trails DEVS -> least number of trails covering the multigraph whose
    # edges are DEVS ({A B} each): per component max(1, odd-degree nodes / 2).
    proc Trails {devs} {
        if {![llength $devs]} { return 0 }
        foreach dv $devs {
            lassign $dv a b
            foreach x [list $a $b] {
                if {![info exists up($x)]} { set up($x) $x; set deg($x) 0 }
            }
            incr deg($a); incr deg($b)
            set ra [Root up $a]; set rb [Root up $b]
            if {$ra ne $rb} { set up($ra) $rb }
        }
        foreach x [array names deg] {
            set r [Root up $x]
            if {![info exists odd($r)]} { set odd($r) 0 }
            if {$deg($x) % 2} { incr odd($r) }
        }
        set t 0
        foreach r [array names odd] {
            incr t [expr {$odd($r) > 2 ? $odd($r) / 2 : 1}]
        }
        return $t
    }

    proc Root {upV x} {
        upvar 1 $upV up
        while {$up($x) ne $x} { set x $up($x) }
        return $x
    }

    proc Least {state} {
        if {![dict size $state]} { return 0 }
        return [tcl::mathfunc::min {*}[dict values $state]]
    }

    proc Permute {left ps ns} {
        variable best
        variable maxnodes
        variable calls
        if {[incr calls] > $maxnodes && $maxnodes} {
            return -code error -errorcode {BATIK BRUTE NODES} "brute force: node bound $maxnodes exceeded"
        }
        set lb [expr {[Least $ps] + [Least $ns]}]
        if {$lb >= $best} { return }
        if {![llength $left]} { set best $lb; return }
        set rp {}; set rn {}
        foreach col $left {
            lassign $col pd nd
            if {$pd ne ""} { lappend rp $pd }
            if {$nd ne ""} { lappend rn $nd }
        }
        set tp [Trails $rp]; set tn [Trails $rn]
        if {$lb + ($tp > 1 ? $tp - 1 : 0) + ($tn > 1 ? $tn - 1 : 0) >= $best} { return }
        set tried {}
        for {set i 0} {$i < [llength $left]} {incr i} {
            set col [lindex $left $i]
            lassign $col pd nd
            set sig [list [lsort $pd] [lsort $nd]]
            if {$sig in $tried} { continue }
            lappend tried $sig
            Permute [lreplace $left $i $i] [Extend $ps $pd] [Extend $ns $nd]
        }
    }
}
