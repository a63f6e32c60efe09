# batik/graph.tcl -- diffusion graphs of the P and N networks.
#
# A diffusion graph has one node per net that touches a source/drain of a
# device of that row and one edge per device (edge ends = drain, source;
# edge label = the device's gate net).  An Euler trail through the graph is a
# run of devices that share diffusion; every extra trail costs a break.
#
#   batik::graph::graphs NETLIST   -> dict p GRAPH n GRAPH
#   GRAPH = dict nodes {NET ...}              ;# upper-case, first-seen order
#                edges {DEV {a NET b NET gate NET} ...}
#                adj   {NET {DEV ...} ...}
#   batik::graph::degree GRAPH NET -> number of edge ends on NET (self loop = 2)
#   batik::graph::components GRAPH -> list of node lists (only nodes with edges)
#   batik::graph::trails GRAPH     -> minimum number of trails that cover every
#                                     edge (sum over components of max(1,odd/2))
#   batik::graph::trails_of EDGES  -> the same for a bare list {{A B} ...}
#   batik::graph::break_bound GRAPH -> trails - 1 (0 for an empty graph): a lower
#                                     bound on the breaks of that row alone.

namespace eval batik::graph {
    namespace export graphs degree components trails break_bound

    proc graphs {netlist} {
        set g [dict create]
        foreach row {p n} {
            dict set g $row [dict create nodes {} edges {} adj {}]
        }
        foreach dev [dict get $netlist devices] {
            set row [dict get $dev type]
            if {$row ni {p n}} { continue }
            set name [dict get $dev name]
            set a [string toupper [dict get $dev d]]
            set b [string toupper [dict get $dev s]]
            set gate [string toupper [dict get $dev g]]
            set G [dict get $g $row]
            foreach net [list $a $b] {
                if {$net ni [dict get $G nodes]} { dict lappend G nodes $net }
            }
            dict set G edges $name [dict create a $a b $b gate $gate]
            # a self loop (drain = source) counts twice on its net
            foreach net [list $a $b] {
                set l [expr {[dict exists $G adj $net] ? [dict get $G adj $net] : {}}]
                dict set G adj $net [linsert $l end $name]
            }
            dict set g $row $G
        }
        return $g
    }

    proc degree {G net} {
        set net [string toupper $net]
        if {![dict exists $G adj $net]} { return 0 }
        return [llength [dict get $G adj $net]]
    }

    proc components {G} {
        set seen [dict create]
        set comps {}
        foreach start [dict get $G nodes] {
            if {[dict exists $seen $start]} { continue }
            set comp {}
            set stack [list $start]
            dict set seen $start 1
            while {[llength $stack]} {
                set v [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                lappend comp $v
                foreach e [dict get $G adj $v] {
                    set E [dict get $G edges $e]
                    foreach w [list [dict get $E a] [dict get $E b]] {
                        if {![dict exists $seen $w]} {
                            dict set seen $w 1
                            lappend stack $w
                        }
                    }
                }
            }
            lappend comps $comp
        }
        return $comps
    }

    proc trails {G} {
        set total 0
        foreach comp [components $G] {
            set odd 0
            foreach v $comp {
                if {[degree $G $v] % 2} { incr odd }
            }
            incr total [expr {$odd > 2 ? $odd / 2 : 1}]
        }
        return $total
    }

    # trails_of EDGES -> the same count for a bare edge list {{A B} ...}
    # (nets already normalised); fast, used for bounds inside the search.
    proc trails_of {edges} {
        if {![llength $edges]} { return 0 }
        foreach e $edges {
            lassign $e a b
            foreach x [list $a $b] {
                if {![info exists up($x)]} { set up($x) $x; set deg($x) 0 }
            }
            incr deg($a); incr deg($b)
            while {$up($a) ne $a} { set a $up($a) }
            while {$up($b) ne $b} { set b $up($b) }
            if {$a ne $b} { set up($a) $b }
        }
        foreach x [array names deg] {
            set r $x
            while {$up($r) ne $r} { set r $up($r) }
            if {![info exists odd($r)]} { set odd($r) 0 }
            if {$deg($x) % 2} { incr odd($r) }
        }
        set t 0
        foreach r [array names odd] { incr t [expr {$odd($r) > 2 ? $odd($r) / 2 : 1}] }
        return $t
    }

    proc break_bound {G} {
        set t [trails $G]
        return [expr {$t > 0 ? $t - 1 : 0}]
    }
}
