# tests/test_dml_figures.tcl -- the worst-of and choice rules of the DML
# reports on made-up inputs, each in both orders, so that a min taken for a
# max (or an edge, a sense or a unit swapped) fails:
#  - char/dml.tcl ed_figures: the worst delay over every edge, the worst on
#    the edge the cell evaluates (Type-A falling, Type-B rising), the largest
#    glitch from the precharge rail, the largest input capacitance;
#  - char/dml_sizing.tcl choose: the narrowest point that meets the speed
#    goal within the width goal, else the fastest within it, else the
#    fastest of the narrowest; points whose margin or retention fail never.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set argv0 test; set argv {}
source [file join $ROOT char dml.tcl]
source [file join $ROOT char dml_sizing.tcl]
set ::bad 0
proc is {name got want} {
    if {$got eq $want} { puts "ok $name: $got" } else { puts "FAIL $name: got $got, want $want"; incr ::bad }
}
proc near {name got want} {
    if {[string is double -strict $got] && abs($got - $want) <= 1e-6 * abs($want)} { puts "ok $name: $got" } else { puts "FAIL $name: got $got, want $want"; incr ::bad }
}
# delays 100 ps (falling) and 300 ps (rising) in both orders of the names
foreach {tag o} {
    order1 {d_e1_f2 1e-10 d_e1_r3 3e-10}
    order2 {d_e1_f2 3e-10 d_e1_r3 1e-10}
} {
    set fa [ed_figures $o e1 static 1 1.8]
    set fb [ed_figures $o e1 static 0 1.8]
    near ed_worst_$tag [dict get $fa static_d] 300
    # Type-A (pv 1) evaluates falling edges, Type-B (pv 0) rising ones
    near ed_eval_typeA_$tag [dict get $fa static_d_eval] [expr {$tag eq "order1" ? 100 : 300}]
    near ed_eval_typeB_$tag [dict get $fb static_d_eval] [expr {$tag eq "order1" ? 300 : 100}]
}
# glitch: Type-A output to stay at 1.8 V dips to 1.7 and 1.2 V: 600 mV;
# Type-B output to stay at 0 rises to 0.1 and 0.5 V: 500 mV
foreach {tag a b} {order1 {1.7 1.2} {0.1 0.5} order2 {1.2 1.7} {0.5 0.1}} {
    near glitch_typeA_$tag [dict get [ed_figures [list g_e2_4 [lindex $a 0] g_e2_5 [lindex $a 1]] e2 dyn 1 1.8] dyn_glitch] 600
    near glitch_typeB_$tag [dict get [ed_figures [list g_e2_4 [lindex $b 0] g_e2_5 [lindex $b 1]] e2 dyn 0 1.8] dyn_glitch] 500
}
# input capacitance: charges -3.6 fC (a rising input) and +1.8 fC at 1.8 V: 2 fF
foreach {tag o} {order1 {c_e3_1 -3.6e-15 c_e3_2 1.8e-15} order2 {c_e3_1 1.8e-15 c_e3_2 -3.6e-15}} {
    near cin_$tag [dict get [ed_figures $o e3 hd 1 1.8] hd_cin] 2.0
}
# another bench's names are not this one's
is ed_other_bench [dict get [ed_figures {d_e10_f1 5e-10} e1 static 1 1.8] static_d] NaN
# choose: rows {w sites budget ok dyn hd}, goal 0.5
proc pt {w sites dyn {ok 1}} { dict create w $w sites $sites budget 5 ok $ok dyn $dyn hd 100 }
foreach {name rows want} [list \
    narrowest_meeting  [list [pt 2.0 5 40] [pt 1.4 5 48] [pt 1.0 4 70]] 1.4 \
    fastest_none_meet  [list [pt 1.0 4 70] [pt 1.4 5 60] [pt 2.0 6 40]] 1.4 \
    over_budget_never  [list [pt 2.0 6 40] [pt 1.0 4 90]] 1.0 \
    failing_never      [list [pt 1.4 5 45 0] [pt 2.0 5 48]] 2.0 \
    none_in_budget     [list [pt 3.0 7 30] [pt 2.0 6 50] [pt 2.7 6 40]] 2.7 \
] {
    foreach ord {fwd rev} {
        set rs [expr {$ord eq "fwd" ? $rows : [lreverse $rows]}]
        set j [choose $rs 0.5]
        is choose_${name}_$ord [expr {$j < 0 ? "none" : [dict get [lindex $rs $j] w]}] $want
    }
}
is choose_no_point [choose [list [pt 1.0 4 50 0]] 0.5] -1
exit [expr {$::bad ? 1 : 0}]
