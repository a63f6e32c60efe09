# scripts/unmet.tcl -- the figures batik promises and does not yet meet, as
# one list: reports/unmet.tsv (make report; printed by tests/run at the end
# of every run, checked against the build by tests/test_unmet.sh).
#
#   tclsh scripts/unmet.tcl [CELLS.tsv] [-order FILE] [-char FILE] > unmet.tsv
#       CELLS.tsv  default reports/cells.tsv
#       -order     default reports/order_bench.txt (bench/order_bench.tcl)
#       -char      default reports/char_bench.txt (char/bench.sh)
#
# The promise (README, "worth choosing over hd"): each cell no wider, no
# slower and no hungrier than its nearest sky130_fd_sc_hd cell. Read from
# the columns of scripts/report.tcl's table: width in sites against the hd
# neighbour's (the sum for a neighbour "a+b+c"); delay and energy at the hd
# neighbour's table point against the hd cell's own, for a single-cell
# neighbour only (for "a+b+c" the table holds the last cell's figures, no
# measure of the combination). Columns: figure, target, measured, issue
# (the open issue that is to meet it).
#
# Then the targets of make bench, read from the committed bench reports'
# "target:" lines: the ordering time (the 16-device case exact in under 2 s)
# and the characterisation wall time (two CI corners, whole set, under
# 600 s on 2 cores). A target is unmet when the measured value misses the
# limit stated in the line, or when the line itself says "not met" (e.g. the
# run failed); each unmet one is a row, issue 16. A report without its
# target line is an error: a figure nobody measured is not met either.
#
# The static cells of bench/vs_hd.tsv (inv_1, buf_1, gt1_1, xor2/xnor2 _1
# and _2) take their delay and energy rows not from cells.tsv but from the
# committed reports/vs_hd.tsv (make bench, bench/vs_hd.tcl: both cells
# extracted and simulated the same way), its "worst" row per cell: the
# worst arc's delay and the energy summed over the arcs, each as the ratio
# batik / hd against spec/batik.tcl's vs_hd delay_ratio and energy_ratio
# (measured = the ratio; the target states the hd figure), issue 17. Their
# width rows stay as above. A missing -vshd report, or a cell of
# bench/vs_hd.tsv missing from it, is an error.
#       -vshd      default reports/vs_hd.tsv (bench/vs_hd.tcl)
#       -generality default reports/generality.tsv (make generality)
#       -cases     default tests/cases/generality/cases.tsv (its issue column:
#                  the issue a failing case's row is listed under)
#
# The DML goals (spec/batik.tcl dml_goals, issue 31): each DML cell no wider
# than its hd neighbour + width_extra sites (cells.tsv); from the committed
# reports/dml.tsv (make dml; tests/test_dml.sh holds it to the build), at
# the first CI corner, its dynamic evaluation delay within dyn_ratio x the hd
# neighbour's worst arc and its static worst within static_ratio x (measured
# = the ratio); from the committed reports/chain.md (make chain), the
# 20-gate chain in dynamic mode within chain_dyn_ratio x the all-hd chain's
# delay and chain_energy_ratio x its energy at each VDD of chain_vdd. A
# missing report, cell, VDD row or figure is an error.
#       -dml       default reports/dml.tsv (char/dml.tcl)
#       -chain     default reports/chain.md (bench/report.tcl)
#       -libdir    default lib/ (the committed Liberty, for the leakage rows)
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set f [file join $ROOT reports cells.tsv]
set bench [dict create -order [file join $ROOT reports order_bench.txt] -char [file join $ROOT reports char_bench.txt] \
    -vshd [file join $ROOT reports vs_hd.tsv] -generality [file join $ROOT reports generality.tsv] \
    -dml [file join $ROOT reports dml.tsv] -chain [file join $ROOT reports chain.md] -libdir [file join $ROOT lib] \
    -cases [file join $ROOT tests cases generality cases.tsv]]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $bench $a]} {
        dict set bench $a [lindex $argv [incr i]]
    } elseif {[string match -* $a]} {
        puts stderr "unmet.tcl: unknown option $a"; exit 2
    } else { set f $a }
}
set fh [open $f]; set rows [split [string trim [read $fh]] \n]; close $fh
set cols [split [lindex $rows 0] \t]

# the cells whose delay and energy come from reports/vs_hd.tsv (bench/vs_hd.tsv)
source [file join $ROOT spec batik.tcl]
source [file join $ROOT char common.tcl]   ;# read_tsv
set VSHD_CELLS {}
set fh [open [file join $ROOT bench vs_hd.tsv]]
foreach line [split [read $fh] \n] {
    set c [lindex [split $line \t] 0]
    if {$c eq "" || $c eq "cell" || [string match "#*" $c]} continue
    lappend VSHD_CELLS $c
}
close $fh

# the issue that takes each cell's density and speed
proc issue_of {cell} {
    if {[string match dml* $cell]} { return 31 }
    if {$cell in {xor3_1 xnor3_1 xor4_1 eq2_1}} { return 22 }
    return 17
}

puts [join {figure target measured issue} \t]
foreach line [lrange $rows 1 end] {
    set r {}
    foreach k $cols v [split $line \t] { dict set r $k $v }
    set c [dict get $r cell]
    # library cells only (cells/wip/ rows have no views)
    if {![file exists [file join $ROOT cells $c.spice]]} continue
    set hd [dict get $r hd_cell]
    set is [issue_of $c]
    if {[string is integer -strict [dict get $r sites]] && [dict get $r sites] > [dict get $r hd_sites]} {
        puts [join [list "$c width (sites)" "<= [dict get $r hd_sites] (hd $hd)" [dict get $r sites] $is] \t]
    }
    # the DML goal: no wider than the hd neighbour + width_extra sites
    if {[string match dml* $c] && [string is integer -strict [dict get $r sites]]
        && [dict get $r sites] > [dict get $r hd_sites] + [spec dml_goals width_extra]} {
        puts [join [list "$c width, DML goal (sites)" "<= [expr {[dict get $r hd_sites] + [spec dml_goals width_extra]}] (hd $hd + [spec dml_goals width_extra])" [dict get $r sites] 31] \t]
    }
    # the static cells beside hd route on li1 alone (issue 17)
    if {$c in $VSHD_CELLS && [dict get $r met1_nets] ne "none"} {
        puts [join [list "$c nets on met1 inside the cell" "none (li1 alone)" [llength [split [dict get $r met1_nets] ,]] $is] \t]
    }
    if {[string first + $hd] >= 0 || $c in $VSHD_CELLS} continue
    set pt "tt, slew [dict get $r slew_ns] ns, load [format %.2f [expr {[dict get $r load_pf]*1000}]] fF"
    foreach {fig col hcol unit} {delay delay_ps hd_delay_ps ps energy energy_fj hd_energy_fj fJ} {
        set m [dict get $r $col]; set h [dict get $r $hcol]
        if {![string is double -strict $m] || ![string is double -strict $h]} continue
        if {$m > $h} { puts [join [list "$c $fig ($unit, $pt)" "<= $h (hd $hd)" $m $is] \t] }
    }
}

# ---- the static cells beside hd, as bench/vs_hd.tcl measured them
set vf [dict get $bench -vshd]
if {![file exists $vf]} { puts stderr "unmet.tcl: no $vf (make bench writes it)"; exit 1 }
set worst {}
foreach r [read_tsv $vf] {
    if {[dict exists $r arc] && [dict get $r arc] eq "worst"} { dict set worst [dict get $r cell] $r }
}
foreach c $VSHD_CELLS {
    if {![dict exists $worst $c]} { puts stderr "unmet.tcl: $vf has no row 'worst' of $c (make bench)"; exit 1 }
    set r [dict get $worst $c]
    foreach {fig what unit} {delay {worst arc} ps energy {sum over arcs} fJ} {
        set lim [spec vs_hd ${fig}_ratio]
        foreach k [list ${fig}_ratio hd_${fig}_$unit batik_${fig}_$unit] {
            if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
                puts stderr "unmet.tcl: $vf: $c worst has no number in column $k"; exit 1
            }
        }
        set m [dict get $r ${fig}_ratio]
        if {$m > $lim} {
            puts [join [list "$c $fig ratio to hd ($what, $unit; reports/vs_hd.tsv)" \
                "<= $lim (hd [dict get $r hd_cell]: [dict get $r hd_${fig}_$unit] $unit)" $m 17] \t]
        }
    }
}

# ---- the targets of make bench
# target_line FILE PATTERN -> the regexp submatches of FILE's "target:" line
proc target_line {file re} {
    if {![file exists $file]} {
        puts stderr "unmet.tcl: no $file (make bench writes it)"; exit 1
    }
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp -line $re $t -> {*}[set vs {a b c d e}]]} {
        puts stderr "unmet.tcl: $file has no target line matching '$re'"; exit 1
    }
    return [lmap v $vs {set $v}]
}
# ordering: "target: the 16-device case (NAME) exact in under 2 s: T s (exact E), met|not met"
lassign [target_line [dict get $bench -order] \
    {^target: the 16-device case \((\S+)\) exact in under ([0-9.]+) s: ([0-9.]+) s \(exact ([01])\), (met|not met)$}] \
    c lim s ex said
if {!$ex || $s >= $lim || $said ne "met"} {
    puts [join [list "ordering time of $c (s, exact search; reports/order_bench.txt)[expr {$ex ? {} : { exact 0}}]" \
        "< $lim, exact" $s 16] \t]
}
# characterisation: "target: two CI corners, whole set, under 600 s on 2 cores: T s, met|not met"
lassign [target_line [dict get $bench -char] \
    {^target: two CI corners, whole set, under ([0-9.]+) s on 2 cores: ([0-9.]+) s, (met|not met)$}] \
    lim s said
if {$s >= $lim || $said ne "met"} {
    puts [join [list "char wall time, two CI corners, whole set (s, 2 cores; reports/char_bench.txt)" "< $lim" $s 16] \t]
}

# ---- the generality cases (reports/generality.tsv, make generality): each
# case that is not built, DRC clean, LVS matched and proven at tt and ss is a
# row (measured: how many of those checks it fails), under the issue that
# added the case (column issue of tests/cases/generality/cases.tsv). A
# missing report, or one without its verdict column, is an error.
set gissue [dict create]
set cf [dict get $bench -cases]
if {![file exists $cf]} { puts stderr "unmet.tcl: no $cf"; exit 1 }
foreach r [read_tsv $cf] {
    if {![dict exists $r issue] || ![string is integer -strict [dict get $r issue]]} {
        puts stderr "unmet.tcl: $cf: case [dict get $r case] has no issue number"; exit 1
    }
    dict set gissue [dict get $r case] [dict get $r issue]
}
set gf [dict get $bench -generality]
if {![file exists $gf]} { puts stderr "unmet.tcl: no $gf (make generality writes it)"; exit 1 }
set fh [open $gf]; set grows [split [string trim [read $fh]] \n]; close $fh
set gcols [split [lindex $grows 0] \t]
if {[lsearch -exact $gcols verdict] < 0 || [lsearch -exact $gcols case] < 0} {
    puts stderr "unmet.tcl: $gf has no case/verdict columns"; exit 1
}
foreach line [lrange $grows 1 end] {
    set r {}
    foreach k $gcols v [split $line \t] { dict set r $k $v }
    set v [dict get $r verdict]
    if {$v eq "pass"} continue
    if {$v eq ""} { puts stderr "unmet.tcl: $gf: [dict get $r case] has no verdict"; exit 1 }
    set parts [split $v \;]
    set what [join [lsort -unique [lmap p $parts {lindex [split [string trim $p]] 0}]] ", "]
    puts [join [list "generality case [dict get $r case] fails: $what (reports/generality.tsv)" \
        "built, DRC clean, LVS match, func tt and ss" [llength $parts] \
        [expr {[dict exists $gissue [dict get $r case]] ? [dict get $gissue [dict get $r case]] : 30}]] \t]
}

# ---- the DML goals from reports/dml.tsv (char/dml.tcl), first CI corner
proc need {cond msg} { if {!$cond} { puts stderr "unmet.tcl: $msg"; exit 1 } }
set df [dict get $bench -dml]
need [file exists $df] "no $df (make dml writes it)"
set D {}
foreach r [read_tsv $df] {
    dict set D [list [dict get $r cell] [dict get $r corner]] $r
}
set c0 [lindex [spec ci_corners] 0]
# the library cells of the table (cells/NAME.spice), and its DML cells
set LIBCELLS [lmap line [lrange $rows 1 end] {
    set c [lindex [split $line \t] 0]
    if {![file exists [file join $ROOT cells $c.spice]]} continue
    set c
}]
set DMLCELLS [lsearch -all -inline -glob $LIBCELLS dml*]
foreach c $DMLCELLS {
    need [dict exists $D [list $c $c0]] "$df has no row $c $c0 (make dml)"
    set r [dict get $D [list $c $c0]]
    foreach k {dyn_delay_ps static_delay_ps hd_delay_ps hd_cell} {
        need [dict exists $r $k] "$df: $c $c0 has no column $k"
        if {$k ne "hd_cell"} { need [string is double -strict [dict get $r $k]] "$df: $c $c0 has no number in $k" }
    }
    set h [dict get $r hd_delay_ps]
    foreach {mode lim what} [list dyn [spec dml_goals dyn_ratio] "dynamic evaluation delay" static [spec dml_goals static_ratio] "static delay"] {
        set x [format %.2f [expr {[dict get $r ${mode}_delay_ps] / $h}]]
        if {$x > $lim} {
            puts [join [list "$c $what / hd worst arc ($c0; reports/dml.tsv)" "<= $lim (hd [dict get $r hd_cell]: $h ps)" $x 31] \t]
        }
    }
}

# the retention judge's planted fault (tests/test_dml.sh): a Type-A cell's
# copy without its complementary network must drift more than spec tol
# retention off its rail within the hold at the last retention corner; a
# copy that holds is a miss of that test case (measured: its drift, mV)
set cR ss_100C_1v40
foreach c $DMLCELLS {
    need [dict exists $D [list $c $cR]] "$df has no row $c $cR (make dml)"
    set r [dict get $D [list $c $cR]]
    foreach k {nokeeper_worst_v nokeeper_max_dev_mv nokeeper_fail_ns retention_held_ns vdd} { need [dict exists $r $k] "$df: $c $cR has no column $k" }
    # Type-A: held high (worst value above half the supply)
    if {![string is double -strict [dict get $r nokeeper_worst_v]] || [dict get $r nokeeper_worst_v] <= [dict get $r vdd] / 2.0} continue
    if {[dict get $r nokeeper_fail_ns] eq "none"} {
        puts [join [list "$c keeper-less copy not caught by the retention judge ($cR, [expr {[dict get $r retention_held_ns] / 1000}] us hold; tests/test_dml.sh)" \
            "> [format %.0f [expr {[spec tol retention] * [dict get $r vdd] * 1000}]] mV drift" [dict get $r nokeeper_max_dev_mv] 31] \t]
    }
}

# leakage: each cell's cell_leakage_power in the committed lib/ at the slow
# corner at least its tt one (tests/test_libtruth.tcl); a cell below is a
# miss (measured: ss / tt). The kit's hvt pFET model leaks less at
# ss_100C_1v60 than at tt_025C_1v80 (0.67 against 2.26 pA for a 0.42 um
# device, off, at the corner's supply), so a cell whose static leakage is
# that of its pFETs can fall below.
set ::BATIK_VERILOG_NOMAIN 1
source [file join $ROOT char verilog.tcl]   ;# batik::lib, the Liberty reader
foreach k {tt ss} corner {tt_025C_1v80 ss_100C_1v60} {
    set lf [file join [dict get $bench -libdir] batik__$corner.lib]
    need [file exists $lf] "no $lf (make lib)"
    set LIB($k) [batik::lib::open_lib $lf]
}
foreach c $LIBCELLS {
    foreach k {tt ss} { set lk($k) [batik::lib::attr [batik::lib::cell $LIB($k) batik__$c] cell_leakage_power] }
    need [expr {[string is double -strict $lk(tt)] && [string is double -strict $lk(ss)]}] "lib/: no cell_leakage_power of $c"
    if {$lk(ss) < $lk(tt)} {
        puts [join [list "$c leakage ss_100C_1v60 below tt_025C_1v80 (lib/, cell_leakage_power; tests/test_libtruth.tcl)" \
            ">= 1 (ss / tt)" [format %.3f [expr {$lk(ss) / $lk(tt)}]] 31] \t]
    }
}

# ---- the chain goals from reports/chain.md (bench/report.tcl): the ratio
# column of dml dynamic in the tables "## Delay" and "## Energy per operation"
set cf [dict get $bench -chain]
need [file exists $cf] "no $cf (make chain writes it)"
set fh [open $cf]; set ct [read $fh]; close $fh
foreach {sec fig lim} [list "## Delay" delay [spec dml_goals chain_dyn_ratio] "## Energy per operation" energy [spec dml_goals chain_energy_ratio]] {
    set at [string first "\n$sec" $ct]
    need [expr {$at >= 0}] "$cf has no section '$sec'"
    set col -1; set got {}
    foreach line [lrange [split [string range $ct [expr {$at + 1}] end] \n] 1 end] {
        if {[string match "## *" $line]} break
        if {![string match "|*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {$col < 0} { set col [lsearch -exact $cells "dml dynamic"]; need [expr {$col >= 0}] "$cf: '$sec' has no column 'dml dynamic'"; continue }
        if {[string match -* [lindex $cells 0]]} continue
        dict set got [lindex $cells 0] [lindex $cells $col]
    }
    foreach v [spec dml_goals chain_vdd] {
        set k [format %.1f $v]
        need [dict exists $got $k] "$cf: '$sec' has no row for VDD $k"
        need [regexp {^\S+ \(([0-9.]+)\)$} [dict get $got $k] -> x] "$cf: '$sec' VDD $k: no ratio in '[dict get $got $k]'"
        if {$x > $lim} {
            puts [join [list "chain dml dynamic $fig / all-hd static at VDD $k V (reports/chain.md)" "<= $lim" $x 31] \t]
        }
    }
}
