# bench/run.tcl -- the benchmarks of issue 9, end to end.
#   tclsh bench/run.tcl -benches {chain decoder} [-vdd {1.8 ...}] [-tag full|test] [-pnr 1]
# 1. every variant of every bench through bench/pnr.sh (OpenROAD, Magic
#    extraction with R and C), all in parallel, the cores shared out
# 2. period search (static mode, every variant, one ngspice session per
#    variant per round): each VDD point starts at a guessed period and is
#    re-run at 10x while the output is wrong or the delay exceeds half the
#    period, up to TMAX. T(VDD) = 4 x the worst static delay of any variant
#    of the bench at that VDD (rounded up to 1, 2 or 5 in its decade); a VDD
#    where no variant works by TMAX is dropped.
# 3. measurement: every variant at T(VDD), static and (clocked variants)
#    dynamic mode, bench/sim.tcl, one ngspice session per variant.
# Writes build/bench/BENCH/results-TAG.tsv and prints STEP lines; the report is
# bench/report.tcl's job. -pnr 0 reuses the extracted netlists.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
array set o {-benches {chain decoder} -tag full -pnr 1
    -vdd {1.8 1.6 1.4 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4}}
array set o $argv
set TMAX 1e-4
# first guess of the period at 1.8 V, per bench (grows 10x per 0.45 V below)
set TBASE {chain 1e-8 decoder 2.5e-9}
set ncpu [exec nproc]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc now {} { return [expr {[clock milliseconds] / 1000.0}] }
proc step {name st t0 detail} {
    puts [format "STEP %s %s %.1fs %s" $name $st [expr {[now] - $t0}] $detail]
    flush stdout
}
# run shell commands in parallel (at most $max at once); returns {rc ...}
proc parallel {cmds max} {
    set run [file join $::root build bench .jobs.[pid]]
    file delete -force $run; file mkdir $run
    set n [llength $cmds]; set next 0; set live 0; set rcs {}
    while {1} {
        set live 0
        for {set j 0} {$j < $next} {incr j} { if {![file exists $run/$j.rc]} { incr live } }
        while {$live < $max && $next < $n} {
            exec bash -c "cd $::root && ( [lindex $cmds $next] ) > $run/$next.log 2>&1; echo \$? > $run/$next.rc" &
            incr next; incr live
        }
        if {$live == 0 && $next == $n} break
        after 300
    }
    set logs {}
    for {set j 0} {$j < $n} {incr j} { lappend rcs [string trim [slurp $run/$j.rc]]; lappend logs [slurp $run/$j.log] }
    file delete -force $run
    return [list $rcs $logs]
}
proc fmtT {t} {
    # round up to 1, 2 or 5 x 10^k
    set e [expr {floor(log10($t))}]; set m [expr {$t / pow(10, $e)}]
    foreach s {1 2 5 10} { if {$m <= $s * 1.0000001} { return [format %.3g [expr {$s * pow(10, $e)}]] } }
}
proc readsim {f} {
    set r {}
    foreach l [split [string trim [slurp $f]] \n] {
        if {[string match #* $l]} continue
        set x [split $l \t]
        lappend r $x
    }
    return $r
}

set vars {}
# -vars {bench {v ...}} limits the variants of a bench (default: all)
array set only [expr {[info exists o(-vars)] ? $o(-vars) : {}}]
foreach b $o(-benches) {
    dict set vars $b [expr {[info exists only($b)] ? $only($b) : [exec tclsh $here/gen.tcl -list $b]}]
}
set jobs {}
dict for {b vs} $vars { foreach v $vs { lappend jobs [list $b $v] } }

# --- 1. place, route, extract
if {$o(-pnr)} {
    set t0 [now]
    set cores [expr {max(1, $ncpu / [llength $jobs])}]
    set cmds {}
    foreach j $jobs { lassign $j b v; lappend cmds "bench/pnr.sh $b $v $cores" }
    lassign [parallel $cmds [llength $cmds]] rcs logs
    foreach j $jobs rc $rcs lg $logs {
        foreach l [split $lg \n] { if {[string match STEP* $l]} { puts $l } }
        if {$rc != 0} { puts "FAIL pnr [join $j _]"; exit 1 }
    }
    step pnr ok $t0 "[llength $jobs] circuits"
}

# --- 2. period search
set t0 [now]
set todo {}   ;# bench var -> {vdd T}
foreach j $jobs {
    lassign $j b v
    foreach vdd $o(-vdd) {
        dict set todo $b $v $vdd [expr {[dict get $TBASE $b] * pow(10, (1.8 - $vdd) / 0.45)}]
    }
}
set sdel {}   ;# bench vdd var -> static delay found
set round 0
while {[dict size $todo]} {
    incr round
    set cmds {}; set keys {}
    dict for {b bv} $todo {
        dict for {v pts} $bv {
            set vl [dict keys $pts]
            set out [file join $root build bench $b $v size-$o(-tag)-$round]
            lappend cmds "tclsh bench/sim.tcl -bench $b -var $v -modes static -vdd \"$vl\" -period \"$pts\" -out $out"
            lappend keys [list $b $v $out]
        }
    }
    lassign [parallel $cmds $ncpu] rcs logs
    set todo {}
    foreach k $keys rc $rcs {
        lassign $k b v out
        if {$rc != 0 || ![file exists $out/sim.tsv]} { puts "FAIL period search $b $v (see $out)"; exit 1 }
        foreach r [readsim $out/sim.tsv] {
            lassign $r mode vdd T n ok d
            if {$ok == 1 && $d > 0 && $d < $T / 2.0} {
                dict set sdel $b $vdd $v $d
            } elseif {$T * 10 <= $TMAX * 1.0001} {
                dict set todo $b $v $vdd [expr {$T * 10}]
            }
        }
    }
    file delete -force {*}[glob -nocomplain [file join $root build bench * * size-$o(-tag)-$round]]
}
set period {}; set dropped {}
foreach b $o(-benches) {
    foreach vdd $o(-vdd) {
        if {![dict exists $sdel $b $vdd]} { puts "NOTE $b: no variant works at VDD $vdd by T = $TMAX s"; dict lappend dropped $b $vdd; continue }
        set d 0
        dict for {v dv} [dict get $sdel $b $vdd] { set d [expr {max($d, $dv)}] }
        dict set period $b $vdd [fmtT [expr {4 * $d}]]
    }
}
step periods ok $t0 "$round rounds: [join [lmap b $o(-benches) { expr {[dict exists $period $b] ? "$b [dict get $period $b]" : "$b none"} }] {; }]"

# --- 3. measurement
set t0 [now]
set cmds {}; set keys {}
foreach j $jobs {
    lassign $j b v
    if {![dict exists $period $b]} continue
    set pts [dict get $period $b]
    set out [file join $root build bench $b $v sim-$o(-tag)]
    lappend cmds "tclsh bench/sim.tcl -bench $b -var $v -vdd \"[dict keys $pts]\" -period \"$pts\" -out $out"
    lappend keys [list $b $v $out]
}
lassign [parallel $cmds $ncpu] rcs logs
set res {}
foreach k $keys rc $rcs lg $logs {
    lassign $k b v out
    if {$rc != 0 || ![file exists $out/sim.tsv]} { puts "FAIL measure $b $v (see $out)"; exit 1 }
    puts [lindex [split [string trim $lg] \n] end]
    foreach r [readsim $out/sim.tsv] { dict lappend res $b [concat $v $r] }
}
foreach b $o(-benches) {
    if {![dict exists $res $b]} continue
    # the commit the run is of (the report names it)
    set rev [exec bash [file join $root scripts rev.sh]]
    set t "# bench/run.tcl $b -tag $o(-tag) commit $rev [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ]\n"
    if {[dict exists $dropped $b]} { append t "# dropped [dict get $dropped $b]\n" }
    append t "# var\tmode\tvdd\tT_s\tn\tok\tdelay_s\tenergy_J\teclk_J\twhy\n"
    foreach r [dict get $res $b] { append t [join $r \t] \n }
    spit [file join $root build bench $b results-$o(-tag).tsv] $t
}
step measure ok $t0 "[llength $keys] sessions"
