# tests/test_order.tcl -- column ordering (batik/order.tcl) against the
# independent brute-force oracle (batik/brute.tcl) and an independent
# re-count of the break model done here.
#
# For every cell in cells/ and every case in tests/cases/order/:
#   * order's breaks == brute-force minimum (and exact 1 up to the template
#     limit), * order's reported breaks re-counted here from its columns,
#   * every device appears exactly once, with its own drain/source as the
#     left/right nets, * pairing: a full column holds one pFET and one nFET of
#     the same gate, min(p,n) of them per gate, * deterministic.
# Planted: nand2 (0 breaks) and nand2_cut (MNB's drain moved: 1 break).
source [file join [file dirname [info script]] lib.tcl]
foreach s {spice graph order brute} { source [file join $::ROOT batik $s.tcl] }

# The oracle's bound, in search nodes (batik/brute.tcl -nodes; a count, so
# the verdict does not depend on the machine or its load). Measured
# (batik::brute::nodes, Dec 2026): xor4_1 134858 (the most), case24_xor3_static
# 85014, eq2_1 1492, xnor3_1 1133, xor3_1 539, case16 450, dmlxor2b_1 139
# (the DML XOR2s on the NOR2-AOI21 form, issue 31; dmlxor2a_1 70), every
# other cell and case 124 or fewer, the random
# netlists below (seeded from spec seeds tests) at most 213. 1000000 leaves a
# factor of 7 over xor4_1 (some 40 s of search at its rate); a cell that
# needs more fails order_brute_CELL with the bound named, and the bound is
# raised here with the new measurement.
set BRUTE_NODES 1000000

# Expected minima of the project's own cases (from the construction of each
# case; the oracle is asked as well).
set expected {
    inv 0  inv_2 0  nand2 0  nand2_cut 1  nor2 0  aoi21 0
    dml_nand2_b_headed 0  dml_nor2_a_footed 0  dml_nor2_a_unfooted 0
    xor2_static 1  case16_dml_xor2_a_footed_buf 2  case24_xor3_static 3
}

# recount NETLIST ORDER -> {pbreaks nbreaks}, or an error naming the first
# violated rule.  Written from the break model, not from order.tcl.
proc recount {nl o} {
    set dev [dict create]
    foreach d [dict get $nl devices] { dict set dev [dict get $d name] $d }
    set seen [dict create]
    set pairs [dict create]
    set pcount [dict create]; set ncount [dict create]
    foreach d [dict get $nl devices] {
        set g [string toupper [dict get $d g]]
        dict incr [expr {[dict get $d type] eq "p" ? "pcount" : "ncount"}] $g
    }
    set rowseq [dict create p {} n {}]
    foreach col [dict get $o columns] {
        set gates {}
        foreach row {p n} {
            set s [dict get $col $row]
            if {$s eq ""} { continue }
            set name [dict get $s dev]
            if {![dict exists $dev $name]} { error "unknown device $name" }
            if {[dict exists $seen $name]} { error "device $name placed twice" }
            dict set seen $name 1
            set d [dict get $dev $name]
            if {[dict get $d type] ne $row} { error "device $name in the $row row" }
            set got [lsort [list [string toupper [dict get $s left]] [string toupper [dict get $s right]]]]
            set want [lsort [list [string toupper [dict get $d d]] [string toupper [dict get $d s]]]]
            if {$got ne $want} { error "device $name ends $got, netlist says $want" }
            lappend gates [string toupper [dict get $d g]]
            dict lappend rowseq $row [list [string toupper [dict get $s left]] [string toupper [dict get $s right]]]
        }
        if {![llength $gates]} { error "empty column" }
        if {[llength $gates] == 2} {
            if {[lindex $gates 0] ne [lindex $gates 1]} { error "column pairs gates $gates" }
            dict incr pairs [lindex $gates 0]
        }
        if {![string equal -nocase [dict get $col gate] [lindex $gates 0]]} {
            error "column gate [dict get $col gate] is not its devices' gate"
        }
    }
    if {[dict size $seen] != [llength [dict get $nl devices]]} {
        error "[dict size $seen] of [llength [dict get $nl devices]] devices placed"
    }
    foreach g [lsort -unique [concat [dict keys $pcount] [dict keys $ncount]]] {
        set np [expr {[dict exists $pcount $g] ? [dict get $pcount $g] : 0}]
        set nn [expr {[dict exists $ncount $g] ? [dict get $ncount $g] : 0}]
        set pr [expr {[dict exists $pairs $g] ? [dict get $pairs $g] : 0}]
        if {$pr != min($np, $nn)} { error "gate $g: $pr pairs, model needs [expr {min($np,$nn)}]" }
    }
    set res {}
    foreach row {p n} {
        set b 0
        set seq [dict get $rowseq $row]
        for {set i 1} {$i < [llength $seq]} {incr i} {
            if {[lindex $seq $i-1 1] ne [lindex $seq $i 0]} { incr b }
        }
        lappend res $b
    }
    return $res
}

proc check_file {file {expect ""}} {
    set nl [batik::spice::read $file]
    set c [dict get $nl cell]
    set nd [llength [dict get $nl devices]]
    set us [lindex [time {set o [batik::order::order $nl]}] 0]
    set o2 [batik::order::order $nl]
    if {[catch {recount $nl $o} pn]} {
        fail "order_valid_$c" $pn
        return
    }
    ok "order_valid_$c"
    lassign $pn pb nb
    if {$pb != [dict get $o pbreaks] || $nb != [dict get $o nbreaks] || $pb + $nb != [dict get $o breaks]} {
        fail "order_recount_$c" "reported [dict get $o pbreaks]+[dict get $o nbreaks]=[dict get $o breaks], recounted $pb+$nb"
    } else { ok "order_recount_$c" }
    if {$o ne $o2} { fail "order_deterministic_$c" "two runs differ" } else { ok "order_deterministic_$c" }
    if {[catch {batik::brute::min_breaks $nl -nodes $::BRUTE_NODES} bmin]} {
        fail "order_brute_$c" "oracle: $bmin"
    } elseif {$bmin != [dict get $o breaks]} {
        fail "order_brute_$c" "order [dict get $o breaks], brute-force minimum $bmin"
    } else { ok "order_brute_$c" }
    set want [expr {$nd <= [batik::t order exact_max_devices]}]
    if {[dict get $o exact] != $want} {
        fail "order_exact_flag_$c" "exact [dict get $o exact] for $nd devices"
    } else { ok "order_exact_flag_$c" }
    if {$expect ne ""} {
        check "order_expected_$c" {dict get $o breaks} $expect
    }
    puts "# $c: $nd devices, [llength [dict get $o columns]] columns, breaks [dict get $o breaks] (P $pb N $nb), exact [dict get $o exact], brute $bmin in [batik::brute::nodes] nodes, order [expr {$us/1000}] ms"
}

# ---- graph
set G [batik::graph::graphs [batik::spice::read $::ROOT/tests/cases/order/nand2.spice]]
check graph_nand2_p_trails {batik::graph::trails [dict get $G p]} 1
check graph_nand2_n_trails {batik::graph::trails [dict get $G n]} 1
check graph_nand2_n_degree_N1 {batik::graph::degree [dict get $G n] N1} 2
set G [batik::graph::graphs [batik::spice::read $::ROOT/tests/cases/order/nand2_cut.spice]]
check graph_nand2_cut_n_bound {batik::graph::break_bound [dict get $G n]} 1
check graph_trails_of {batik::graph::trails_of {{A B} {B C} {B D}}} 2

# ---- cases and cells
foreach f [lsort [glob -nocomplain $::ROOT/tests/cases/order/*.spice]] {
    set c [file rootname [file tail $f]]
    check_file $f [expr {[dict exists $expected $c] ? [dict get $expected $c] : ""}]
}
set cells [lsort [glob -nocomplain $::ROOT/cells/*.spice]]
if {![llength $cells]} { fail order_cells "no cells/*.spice" }
foreach f $cells { check_file $f }

# ---- the oracle's node bound is real: a cell stops with BATIK BRUTE NODES
# one node short of what it needs, and finishes at exactly that count
set nl [batik::spice::read $::ROOT/cells/dmlxor2a_1.spice]
set bmin [batik::brute::min_breaks $nl]
set need [batik::brute::nodes]
set rc [catch {batik::brute::min_breaks $nl -nodes [expr {$need - 1}]} msg opts]
if {$rc && [dict get $opts -errorcode] eq {BATIK BRUTE NODES}} {
    ok brute_nodes_bound_stops
} else { fail brute_nodes_bound_stops "-nodes [expr {$need - 1}] (needs $need): rc $rc, $msg" }
check brute_nodes_bound_enough {list [batik::brute::min_breaks $nl -nodes $need] [batik::brute::nodes]} [list $bmin $need]
check_error brute_nodes_not_seconds {batik::brute::min_breaks $nl -budget 300} "*unknown option -budget*"

# ---- planted pair: the edit must change the minimum
set a [dict get [batik::order::order [batik::spice::read $::ROOT/tests/cases/order/nand2.spice]] breaks]
set b [dict get [batik::order::order [batik::spice::read $::ROOT/tests/cases/order/nand2_cut.spice]] breaks]
check order_planted_nand2_cut_differs {list $a $b} {0 1}

# ---- the 16-device case is ordered by the exact search (its time is a
# figure of make bench: bench/order_bench.tcl, reports/order_bench.txt)
set nl [batik::spice::read $::ROOT/tests/cases/order/case16_dml_xor2_a_footed_buf.spice]
check order_16_exact {dict get [batik::order::order $nl] exact} 1

# ---- forced modes agree on the 24-device case
set nl [batik::spice::read $::ROOT/tests/cases/order/case24_xor3_static.spice]
check order_24_forced_exact {dict get [batik::order::order $nl -exact 1] breaks} 3

# ---- random small netlists: order (exact) == brute; beam never below
source [file join $::ROOT spec batik.tcl]
expr {srand([spec seeds tests])}
proc rnd {n} { expr {int(rand() * $n)} }
set bad {}
set maxrnd 0
for {set k 0} {$k < 80} {incr k} {
    set devs {}
    set nd [expr {2 + [rnd 7]}]
    set ng [expr {1 + [rnd 3]}]
    for {set i 0} {$i < $nd} {incr i} {
        set ty [expr {[rnd 2] ? "p" : "n"}]
        set pool [expr {$ty eq "p" ? {VPWR Y M1 M2} : {VGND Y N1 N2}}]
        lappend devs [dict create name D$i type $ty d [lindex $pool [rnd 4]] \
                          g G[rnd $ng] s [lindex $pool [rnd 4]]]
    }
    set nl [dict create cell r$k devices $devs]
    set o [batik::order::order $nl -exact 1]
    if {[catch {batik::brute::min_breaks $nl -nodes $BRUTE_NODES} bm]} { lappend bad "r$k: oracle: $bm"; continue }
    set maxrnd [expr {max($maxrnd, [batik::brute::nodes])}]
    if {[catch {recount $nl $o} pn]} { lappend bad "r$k: $pn"; continue }
    if {[dict get $o breaks] != $bm || [tcl::mathop::+ {*}$pn] != $bm} {
        lappend bad "r$k: order [dict get $o breaks] recount $pn brute $bm"
    }
    set h [batik::order::order $nl -exact 0 -beam 2]
    if {[catch {recount $nl $h} hn] || [dict get $h breaks] < $bm || [tcl::mathop::+ {*}$hn] != [dict get $h breaks]} {
        lappend bad "r$k beam: [dict get $h breaks] vs $bm ($hn)"
    }
}
if {[llength $bad]} { fail order_random_vs_brute [join $bad "; "] } else { ok order_random_vs_brute }
puts "# random netlists: the oracle needed at most $maxrnd nodes"

# ---- bin/batik order: output, fallback message, input errors
set out [exec $::ROOT/bin/batik order $::ROOT/tests/cases/order/nand2_cut.spice 2>@1]
if {[string match "*breaks 1 (min over all orderings)*exact 1*" $out]} { ok cli_order } else { fail cli_order $out }
catch {exec $::ROOT/bin/batik order $::ROOT/cells/xor4_1.spice 2>@1} out
if {[string match "*heuristic*exact 0*" $out]} { ok cli_order_fallback_says_so } else { fail cli_order_fallback_says_so $out }
file mkdir $::ROOT/build/tests
set bad [file join $::ROOT build tests order_bad.spice]
set f [open $bad w]; puts $f ".subckt batik__bad A Y VGND VNB VPB VPWR\nXP1 Y A\n.ends"; close $f
set rc [catch {exec $::ROOT/bin/batik order $bad} out opts]
if {$rc && [lindex [dict get $opts -errorcode] 2] == 1 && [string match "*order_bad.spice:*" $out]} {
    ok cli_order_input_error
} else { fail cli_order_input_error "rc $rc: $out" }

# ---- sub-circuits kept contiguous when the DP's tie-break interleaves them
# (eq2_1: two XOR stages and a NOR joined only through gates and rails).
# The check is shown to fail on the DP's own order (batik::order::Order).
proc interleaved {cols} {
    set side {}
    set i 0
    foreach c $cols {
        set g [string toupper [dict get $c gate]]
        if {[regexp {^(A0|B0|S0NAB)$} $g]} { lappend side 0 } elseif {[regexp {^(A1|B1|S1NAB)$} $g]} { lappend side 1 }
    }
    set runs 1
    for {set j 1} {$j < [llength $side]} {incr j} { if {[lindex $side $j] != [lindex $side $j-1]} { incr runs } }
    return [expr {$runs > 2}]
}
set eqf [file join $::ROOT cells eq2_1.spice]
set nl [batik::spice::read $eqf]
set o [batik::order::order $nl]
set d [batik::order::Order $nl]
if {[interleaved [dict get $o columns]] || [dict get $o breaks] != [dict get $d breaks]} {
    fail order_subcircuits_contiguous "eq2_1: [lmap c [dict get $o columns] {dict get $c gate}]"
} else { ok order_subcircuits_contiguous }
if {[interleaved [dict get $d columns]]} { ok order_subcircuits_check_catches_dp_order } else {
    fail order_subcircuits_check_catches_dp_order "DP order no longer interleaves: the check shows nothing"
}

# ---- the same for a beam-search order (above exact_max_devices): xor4_1's
# three stages (devices named Xs1*, Xs2*, Xs3*) must each stay in one run
# of columns, with no more breaks than the beam order.  Shown to fail on the
# beam order itself (batik::order::Order), which interleaves the stages.
proc stage_runs {cols} {
    set st {}
    foreach c $cols {
        set s [expr {[dict get $c p] ne {} ? [dict get $c p dev] : [dict get $c n dev]}]
        regexp {^Xs(\d)} $s -> k
        if {![llength $st] || [lindex $st end] != $k} { lappend st $k }
    }
    return [llength $st]
}
set nl [batik::spice::read [file join $::ROOT cells xor4_1.spice]]
set o [batik::order::order $nl]
set d [batik::order::Order $nl]
if {[stage_runs [dict get $o columns]] == 3 && [dict get $o breaks] <= [dict get $d breaks] && [dict get $o exact] == 0} {
    ok order_beam_stages_contiguous
} else { fail order_beam_stages_contiguous "xor4_1: [stage_runs [dict get $o columns]] runs, breaks [dict get $o breaks] vs beam [dict get $d breaks]" }
if {[stage_runs [dict get $d columns]] > 3} { ok order_beam_stages_check_catches_beam_order } else {
    fail order_beam_stages_check_catches_beam_order "the beam order no longer interleaves: the check shows nothing"
}
