# tests/test_libtruth.tcl -- the Liberty states the truth (issue 15):
#   area = LEF SIZE; every sensitising state of every data pin covered by a
#   timing and a power group, simulated, and no table below any state's
#   simulation; leakage states <= 1 uW, static-mode only for DML, ss >= tt
#   (a cell below is a miss reports/unmet.tsv must list);
#   every pin's max_transition = the header's; at max_capacitance no output
#   transition above it; DML cells dont_use; footprints shared by drives.
# Checked on the regenerated build/lib (with char's per-state results in
# build/char/results) and on the committed lib/. Every check is also run on
# planted copies just past its limit (must fail) and just inside (must pass).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT tests libtruth.tcl]

set T [file join $::ROOT build tests libtruth]
file mkdir $T
set table [lt_table]
set cells [dict keys $table]
source [file join $::ROOT spec batik.tcl]
set corners [spec ci_corners]

# expect NAME FAULTS ?WANT? -- WANT pass (no fault) or fail (some fault)
proc expect {name faults {want pass}} {
    if {$want eq "pass"} {
        if {[llength $faults]} { fail $name "[llength $faults] faults: [join [lrange $faults 0 2] {; }]" } else { ok $name }
    } else {
        if {[llength $faults]} { ok "$name: caught: [lindex $faults 0]" } else { fail $name "not caught" }
    }
}

proc results {corner} {
    set r {}
    foreach c [dict keys $::table] {
        set f [file join $::ROOT build char results $corner $c.dict]
        if {[file exists $f]} { dict set r $c [slurp $f] }
    }
    return $r
}

# the cells reports/unmet.tsv lists as leaking less at ss than at tt
set ::LISTED {}
set uf [file join $::ROOT reports unmet.tsv]
if {[file exists $uf]} {
    foreach line [split [slurp $uf] \n] {
        if {[regexp {^(\S+) leakage ss_100C_1v60 below tt_025C_1v80 } $line -> c]} { dict set ::LISTED $c 1 }
    }
}

# ---- the regenerated and the committed Liberty
foreach {tag dir lef} [list build build/lib build/lef/batik.lef committed lib lib/batik.lef] {
    set L {}
    foreach c $corners {
        set f [file join $::ROOT $dir batik__$c.lib]
        if {![file exists $f]} { fail "libtruth_$tag $c" "no $f"; continue }
        set lib [lt_open $f]
        dict set L $c $lib
        expect "area_is_lef_$tag $c ([llength $cells] cells)" [lt_check_area $lib [file join $::ROOT $lef] $cells]
        expect "leakage_static_under_1uW_$tag $c" [lt_check_leakage $lib $table]
        expect "slew_limits_$tag $c" [lt_check_limits $lib $cells]
        expect "dont_use_footprint_$tag $c" [lt_check_attrs $lib $table]
        set res [expr {$tag eq "build" ? [results $c] : ""}]
        if {$tag eq "build" && [dict size $res] != [llength $cells]} { fail "states_$tag $c" "results for [dict size $res] of [llength $cells] cells" }
        expect "states_covered_$tag $c" [lt_check_states $lib $table $res]
    }
    if {[dict size $L] == 2} {
        # a cell whose ss leakage is below its tt leakage is a miss that
        # reports/unmet.tsv must list (scripts/unmet.tcl, from lib/): listed
        # ones are reported, an unlisted one fails
        set faults {}
        foreach f [lt_check_ss_tt [dict get $L tt_025C_1v80] [dict get $L ss_100C_1v60] $cells] {
            set c [lindex [split $f :] 0]
            if {[dict exists $::LISTED $c]} { puts "ok leakage_ss_above_tt_$tag $c: a listed miss (reports/unmet.tsv): $f" } else { lappend faults $f }
        }
        expect "leakage_ss_above_tt_$tag" $faults
    }
}

# ---- planted copies (from the regenerated tt / ss files)
set ftt [file join $::ROOT build lib batik__tt_025C_1v80.lib]
set fss [file join $::ROOT build lib batik__ss_100C_1v60.lib]
if {![file exists $ftt] || ![file exists $fss]} { fail planted "no build/lib"; return }
set TT [slurp $ftt]; set SS [slurp $fss]

# text of one cell's group in a Liberty text: {start end} (end = its "}")
proc cell_span {text cell} {
    set s [string first "cell (\"batik__$cell\")" $text]
    if {![regexp -start [expr {$s+1}] -indices {\n\s*cell \(} $text m]} { set m [list [string last "\n\}" $text]] }
    set e [lindex $m 0]
    return [list $s $e]
}
# replace the first match of RE (one capture: the number) inside CELL by NEW
proc plant {text cell re new} {
    lassign [cell_span $text $cell] s e
    set body [string range $text $s $e]
    if {![regexp -indices $re $body -> idx]} { error "plant: no '$re' in $cell" }
    lassign $idx a b
    set body [string replace $body $a $b $new]
    return [string replace $text $s $e $body]
}
proc value_in {text cell re} {
    lassign [cell_span $text $cell] s e
    regexp $re [string range $text $s $e] -> v
    return $v
}
proc lib_of {name text} { spit [file join $::T $name.lib] $text; return [lt_open [file join $::T $name.lib]] }
set lef [file join $::ROOT build lef batik.lef]

# area: 2/2.72 of the LEF (the old height bug), and one 0.005 um width step
set a [value_in $TT xor2_1 {area : ([0-9.]+)}]
expect planted_area_height_2 [lt_check_area [lib_of area1 [plant $TT xor2_1 {area : ([0-9.]+)} [format %.4f [expr {$a*2/2.72}]]]] $lef {xor2_1}] fail
expect planted_area_one_grid_step [lt_check_area [lib_of area2 [plant $TT xor2_1 {area : ([0-9.]+)} [format %.4f [expr {$a+0.005*2.72}]]]] $lef {xor2_1}] fail

# leakage: one state just over 1 uW fails, just under passes (the cell's
# mean made consistent, so only the limit decides)
proc plant_leak {text cell v} {
    set text [plant $text $cell {leakage_power \(\) \{\s*value : ([0-9.]+)} $v]
    lassign [cell_span $text $cell] s e
    set vs [lmap {- x} [regexp -all -inline {leakage_power \(\) \{\s*value : ([0-9.]+)} [string range $text $s $e]] {set x}]
    return [plant $text $cell {cell_leakage_power : ([0-9.]+)} [format %.7f [expr {[::tcl::mathop::+ {*}$vs]/[llength $vs]}]]]
}
set sub [dict filter $table key xor3_1]
expect planted_leak_1001nW [lt_check_leakage [lib_of leak1 [plant_leak $TT xor3_1 1001.0]] $sub] fail
expect planted_leak_999nW_passes [lt_check_leakage [lib_of leak2 [plant_leak $TT xor3_1 999.0]] $sub] pass
# a DML contention state (CLK at the precharge level) listed again
set dsub [dict filter $table key dmlnand2b_1]
expect planted_leak_dml_dynamic_state [lt_check_leakage [lib_of leak3 [plant $TT dmlnand2b_1 {when : "([^"]*)"} "!A&!B&CLK"]] $dsub] fail
# ss just below tt fails; equal passes
set vt [value_in $TT xnor2_1 {cell_leakage_power : ([0-9.]+)}]
set ltt [lib_of sstt_tt $TT]
expect planted_ss_below_tt [lt_check_ss_tt $ltt [lib_of sstt1 [plant $SS xnor2_1 {cell_leakage_power : ([0-9.]+)} [format %.7f [expr {$vt*0.99}]]]] {xnor2_1}] fail
expect planted_ss_equal_tt_passes [lt_check_ss_tt $ltt [lib_of sstt2 [plant $SS xnor2_1 {cell_leakage_power : ([0-9.]+)} [format %.7f $vt]]] {xnor2_1}] pass

# max_capacitance: 1 % above the written limit of an output whose limit is
# where its transition reaches max_transition fails; 1 % under passes
set pick ""
foreach c $cells {
    set o [lindex [lt_outputs [lt_cell $ltt $c]] 0 1]
    set mc [batik::lib::attr $o max_capacitance]
    set last [lindex [dict get [lindex [lt_timing $ltt $o] 0] tables rise_transition index_2] end]
    if {$mc < 0.999*$last} { set pick $c; break }
}
if {$pick eq ""} { fail planted_max_cap "no output limited by its transition" } else {
    set mc [value_in $TT $pick {max_capacitance : ([0-9.]+)}]
    expect "planted_max_cap_plus_1pct $pick" [lt_check_limits [lib_of mc1 [plant $TT $pick {max_capacitance : ([0-9.]+)} [format %.7f [expr {$mc*1.01}]]]] [list $pick]] fail
    expect "planted_max_cap_minus_1pct_passes $pick" [lt_check_limits [lib_of mc2 [plant $TT $pick {max_capacitance : ([0-9.]+)} [format %.7f [expr {$mc*0.99}]]]] [list $pick]] pass
}
# an input pin's max_transition off the header's (the old ss 5.0)
expect planted_pin_max_transition [lt_check_limits [lib_of mt1 [plant $TT inv_1 {max_transition : ([0-9.]+)} 5.0000000]] {inv_1}] fail

# DML cell without dont_use; a footprint off
expect planted_dml_without_dont_use [lt_check_attrs [lib_of du1 [plant $TT dmlnor2a_1 {dont_use : (true)} false]] [dict filter $table key dmlnor2a_1]] fail
expect planted_footprint [lt_check_attrs [lib_of fp1 [plant $TT xor2_2 {cell_footprint : "([^"]*)"} batik__xor2_2]] [dict filter $table key xor2_2]] fail

# states: a timing group narrowed to one state; one state not simulated;
# one state's simulation just above the table (the table is then not the
# worst), and exactly at it (passes)
set x3 [dict filter $table key xor3_1]
set R [results tt_025C_1v80]
set narrowed [plant $TT xor3_1 {related_pin : "A";\n(\s*)timing_sense : "positive_unate"} "\n                when : \"B&C\";\n                "]
expect planted_when_narrowed [lt_check_states [lib_of st1 $narrowed] $x3 ""] fail
set arcs [dict get $R xor3_1 arcs]
set drop [lsearch -all -inline -not -regexp $arcs {^pin A .* side \{B 1 C 1\}}]
if {[llength $drop] != [llength $arcs] - 1} { fail planted_state_not_simulated "could not drop A with B=1 C=1 ([llength $drop] of [llength $arcs])" } else {
    expect planted_state_not_simulated [lt_check_states $ltt $x3 [dict create xor3_1 [dict replace [dict get $R xor3_1] arcs $drop]]] fail
}
# the state whose cell_rise sets entry (3,3) of A's positive_unate group
# (the slowest; the table holds it rounded up to the digits written)
set g [lindex [lsearch -all -inline -regexp [lt_timing $ltt [lindex [lt_outputs [lt_cell $ltt xor3_1]] 0 1]] {related A sense positive_unate}] 0]
set lv [lindex [dict get $g tables cell_rise values] 3 3]
set k -1; set best -1e9; set i 0
foreach a $arcs {
    if {[dict get $a pin] eq "A" && [dict get $a sense] eq "positive_unate"} {
        set sv [lindex [dict get $a tables cell_rise] 3 3]
        if {$sv > $best} { set best $sv; set k $i }
    }
    incr i
}
if {$k < 0 || $lv < $best || $lv > $best * 1.001} { fail planted_table_below_state "A positive cell_rise(3,3): table $lv, slowest state $best" } else {
    proc bump {arcs k v} {
        set a [lindex $arcs $k]
        set t [dict get $a tables cell_rise]
        lset t 3 3 $v
        dict set a tables cell_rise $t
        return [dict create xor3_1 [dict create arcs [lreplace $arcs $k $k $a]]]
    }
    expect planted_table_below_state [lt_check_states $ltt $x3 [bump $arcs $k [expr {$lv*1.001 + 2e-7}]]] fail
    expect planted_table_at_state_passes [lt_check_states $ltt $x3 [bump $arcs $k $lv]] pass
}
