# bench/sim.tcl -- ngspice on the extracted netlist of one benchmark circuit:
# worst-case delay, energy per operation and a correctness check at every
# VDD point, in static mode and (clocked variants) dynamic mode, in ONE
# ngspice session (the models load once; each point `alter`s the supply and
# the input/clock sources and runs its own transient).
#
#   tclsh bench/sim.tcl -bench chain -var dml -vdd {1.8 0.9} -period {1.8 4e-9 0.9 2e-8}
#                       [-modes {static dynamic}] [-n 8] [-out DIR]
#
# -period gives the operation period T at each VDD (seconds). Output:
# DIR/sim.tsv, one line per (mode, VDD):
#   mode vdd T n ok delay_s energy_J eclk_J why
# (ok 1 = every output right at every operation, sampled at the end of its
# window / evaluation phase, as a full logic level: < 0.2 VDD or > 0.8 VDD.)
#
# Stimulus (window k = [T0 + kT, T0 + (k+1)T], T0 = T is a warm-up operation):
#   chain   in = 0,1,0,1,... (op k: k even -> 0); out = in after 20 inversions
#   decoder address = k mod 8 (binary count; warm-up address 7, so op 0 is 7 -> 0)
#   inputs change at the start of the window with rise/fall time T/40.
#   static mode: clk = 0, clkb = VDD all the time (both DML types static).
#   dynamic mode: first half of each window precharge (clk = VDD, clkb = 0),
#     second half evaluation (clk = 0, clkb = VDD): duty 50 %, inputs change
#     at the start of precharge.
# Delay: static: from the 50 % point of the input edge to the last 50 %
#   crossing of every output whose value changes (worst over all operations);
#   dynamic: from the 50 % point of the falling clk edge (start of evaluation)
#   to the 50 % crossing of every output that leaves its precharge value.
# Energy: E = VDD/N * integral of the VDD supply current over the N windows
#   ("Dual Mode Logic - High speed and energy efficient address decoder", Eq. 1); eclk = energy the ideal clock sources deliver
#   (integral of v*i over clk and clkb), reported apart.
# Every output carries CL (-cl, default 2 fF). hi ties to VDD, lo to ground.
# (Its planted faults are patches, tests/cases/bench/*.patch, that
# tests/test_bench.sh applies to a copy of this file.)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
array set o {-modes {static dynamic} -n 8 -out "" -cl 2e-15 -vdd {} -period {} -keep 0}
array set o $argv
set bench $o(-bench); set var $o(-var)
set top ${bench}_$var
set D [file join $root build bench $bench $var]
set out [expr {$o(-out) eq "" ? [file join $D sim] : [file normalize $o(-out)]}]
file mkdir $out
set N $o(-n)
set PDK [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# ports of the extracted top cell
set net [slurp [file join $D $top.pex.spice]]
regsub -all {\n\+} $net { } flat
if {![regexp -line "^\\.subckt $top (.*)\$" $flat -> ports]} { error "no .subckt $top in the extraction" }
set clocked [expr {"clk" in $ports}]
set modes $o(-modes)
if {!$clocked} { set modes [lsearch -all -inline -exact $modes static] }

# every device is one the kit's combined library (loaded below) models, at
# a width one of its bins covers (char/models.tcl's combined cards are that
# library's cards; the narrow fingers' special_ names included): else stop
# here, naming the lines, rather than leave ngspice to refuse or guess
source [file join $root char models.tcl]
set bad [::charmodels::check_widths $net tt [::charmodels::kit_dir tt] [file join $D $top.pex.spice]]
if {[llength $bad]} { error "devices the kit's combined library (tt) does not model:\n  [join $bad "\n  "]" }
spit [file join $out dut.spice] $net

# inputs and outputs, and the function
if {$bench eq "chain"} {
    set dins {in}; set outs {out}
    proc opin {k} { return [list in [expr {$k < 0 ? 1 : $k % 2}]] }
    proc expect {vals} { return [list out [dict get $vals in]] }
} else {
    set dins {a0 a1 a2}
    set outs [lsearch -all -inline -regexp $ports {^yn?[0-7]$}]
    proc opin {k} {
        set a [expr {$k < 0 ? 7 : $k % 8}]
        return [list a0 [expr {$a & 1}] a1 [expr {($a >> 1) & 1}] a2 [expr {($a >> 2) & 1}]]
    }
    proc expect {vals} {
        set a [expr {[dict get $vals a0] + 2*[dict get $vals a1] + 4*[dict get $vals a2]}]
        set r {}
        foreach y $::outs {
            regexp {(\d)$} $y -> i
            set v [expr {$i == $a}]
            if {[string match yn* $y]} { set v [expr {!$v}] }
            lappend r $y $v
        }
        return $r
    }
}
foreach p [concat $dins $outs] { if {$p ni $ports} { error "port $p not in the extraction ($ports)" } }

# the deck: DUT, supply, one source per input and clock, loads
set src {}
foreach p $dins { dict set src $p $p }
set conn {}
foreach p $ports {
    switch -- $p {
        VDD - VPWR - hi { lappend conn vdd }
        VSS - VGND - lo { lappend conn 0 }
        default {
            if {[dict exists $src $p]} { lappend conn s_[dict get $src $p] } else { lappend conn $p }
        }
    }
}
set deck "* bench/sim.tcl $top
.lib $PDK/sky130A/libs.tech/combined/sky130.lib.spice tt
.include dut.spice
.option method=gear
.temp 25
VDD vdd 0 1.8
X0 [join $conn] $top
"
foreach p $dins { append deck "V$p s_$p 0 PWL(0 0 1 0)\n" }
if {$clocked} { append deck "Vclk clk 0 PWL(0 0 1 0)\nVclkb clkb 0 PWL(0 0 1 0)\n" }
foreach y $outs { append deck "CL$y $y 0 $o(-cl)\n" }

proc f {x} { return [format %.6g $x] }
# PWL points of one signal from its value per window: list of {t v}
proc pwl {vals T0 T tr vdd} {
    set p [list 0 [f [expr {[lindex $vals 0] * $vdd}]]]
    set prev [lindex $vals 0]
    for {set k 1} {$k < [llength $vals]} {incr k} {
        set v [lindex $vals $k]
        if {$v != $prev} {
            set t [expr {$T0 + ($k - 1) * $T}]
            lappend p [f $t] [f [expr {$prev * $vdd}]] [f [expr {$t + $tr}]] [f [expr {$v * $vdd}]]
        }
        set prev $v
    }
    return $p
}

set ctl ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
set plan {}
set vecs "v(vdd) i(vdd)"
foreach p $dins { append vecs " v(s_$p)" }
if {$clocked} { append vecs " v(clk) v(clkb) i(vclk) i(vclkb)" }
foreach y $outs { append vecs " v($y)" }
set ip 0
foreach mode $modes {
    foreach vdd $o(-vdd) {
        set T [dict get $o(-period) $vdd]
        set tr [expr {$T / 40.0}]
        set T0 $T
        # per-window input values, window -1 (warm-up) first
        set vals {}
        for {set k -1} {$k < $N} {incr k} { foreach {p v} [opin $k] { dict lappend vals $p $v } }
        append ctl "alter vdd dc = $vdd\n"
        foreach p $dins {
            append ctl "alter @v$p\[pwl\] = \[ [pwl [dict get $vals $p] $T0 $T $tr $vdd] \]\n"
        }
        if {$clocked} {
            if {$mode eq "static"} {
                set c [list 0 0 1 0]; set cb [list 0 [f $vdd] 1 [f $vdd]]
            } else {
                # precharge first half of each window (from t = 0), evaluate second half
                set c [list 0 [f $vdd]]; set cb [list 0 0]
                for {set k -1} {$k < $N} {incr k} {
                    set ts [expr {$T0 + $k * $T}]; set te [expr {$ts + $T / 2.0}]
                    if {$k >= 0} {
                        lappend c [f $ts] 0 [f [expr {$ts + $tr}]] [f $vdd]
                        lappend cb [f $ts] [f $vdd] [f [expr {$ts + $tr}]] 0
                    }
                    lappend c [f $te] [f $vdd] [f [expr {$te + $tr}]] 0
                    lappend cb [f $te] 0 [f [expr {$te + $tr}]] [f $vdd]
                }
            }
            append ctl "alter @vclk\[pwl\] = \[ $c \]\nalter @vclkb\[pwl\] = \[ $cb \]\n"
        }
        set tstop [expr {$T0 + $N * $T}]
        append ctl "tran [f [expr {$T / 2000.0}]] [f $tstop] 0 [f [expr {$T / 200.0}]]\n"
        set wf [file join $out w$ip.txt]
        append ctl "wrdata $wf $vecs\ndestroy all\n"
        lappend plan [list $mode $vdd $T $T0 $tr $wf $vals]
        incr ip
    }
}
append ctl "quit\n.endc\n.end\n"
spit [file join $out deck.sp] "$deck$ctl"
# one thread per ngspice: bench/run.tcl runs one session per variant in parallel
spit [file join $out .spiceinit] "[slurp [file join $PDK sky130A libs.tech combined spinit]]\nset num_threads=1\n"
foreach w [glob -nocomplain -directory $out w*.txt] { file delete $w }
set t0 [clock milliseconds]
cd $out
catch {exec ngspice -b deck.sp > ngspice.log 2>@1}
set simsec [expr {([clock milliseconds] - $t0) / 1000.0}]

# --- analysis
proc readw {f} {
    set fh [open $f]; gets $fh head
    set cols [regexp -all -inline {\S+} $head]
    set data [read $fh]; close $fh
    set r {}
    foreach c $cols { dict set r $c {} }
    set n [llength $cols]
    set i 0
    foreach x [regexp -all -inline {\S+} $data] {
        dict lappend r [lindex $cols [expr {$i % $n}]] $x
        incr i
    }
    return $r
}
# value of vector y at time t (linear)
proc at {ts ys t} {
    set lo 0; set hi [expr {[llength $ts] - 1}]
    if {$t <= [lindex $ts 0]} { return [lindex $ys 0] }
    if {$t >= [lindex $ts $hi]} { return [lindex $ys $hi] }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}
# last crossing of level L by y within [ta, tb] ("" if none)
proc lastcross {ts ys L ta tb} {
    set last ""
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 < $ta} continue
        set t0 [lindex $ts [expr {$i - 1}]]
        if {$t0 > $tb} break
        set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
        if {($y0 - $L) * ($y1 - $L) < 0 || ($y1 == $L && $y0 != $L)} {
            set tc [expr {$t0 + ($L - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$tc >= $ta && $tc <= $tb} { set last $tc }
        }
    }
    return $last
}
proc integ {ts ys ta tb} {
    set s 0.0
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $ts [expr {$i - 1}]]; set t1 [lindex $ts $i]
        if {$t1 <= $ta || $t0 >= $tb} continue
        set a [expr {max($t0, $ta)}]; set b [expr {min($t1, $tb)}]
        set s [expr {$s + ($b - $a) * ([at $ts $ys $a] + [at $ts $ys $b]) / 2.0}]
    }
    return $s
}
proc level {v vdd} {
    if {$v < 0.2 * $vdd} { return 0 }
    if {$v > 0.8 * $vdd} { return 1 }
    return X
}

set res "# mode\tvdd\tT\tn\tok\tdelay_s\tenergy_J\teclk_J\twhy\n"
foreach pl $plan {
    lassign $pl mode vdd T T0 tr wf vals
    if {![file exists $wf]} {
        append res "$mode\t$vdd\t$T\t$N\t0\t-\t-\t-\tno waveform (ngspice failed, see $out/ngspice.log)\n"
        continue
    }
    set w [readw $wf]
    set ts [dict get $w time]
    set half [expr {$vdd / 2.0}]
    set ok 1; set why {}; set dmax 0.0
    set prevexp [expect [opin -1]]
    for {set k 0} {$k < $N} {incr k} {
        set ws [expr {$T0 + $k * $T}]; set we [expr {$ws + $T}]
        set exp [expect [opin $k]]
        set tsamp [expr {$we - $tr}]
        foreach y $outs {
            set ys [dict get $w v($y)]
            set got [level [at $ts $ys $tsamp] $vdd]
            if {$got ne [dict get $exp $y]} {
                set ok 0
                if {[llength $why] < 3} { lappend why "op $k $y=$got want [dict get $exp $y]" }
                continue
            }
            if {$mode eq "static"} {
                if {[dict get $exp $y] != [dict get $prevexp $y]} {
                    set tc [lastcross $ts $ys $half $ws $tsamp]
                    if {$tc ne ""} { set dmax [expr {max($dmax, $tc - ($ws + $tr / 2.0))}] }
                }
            } else {
                set te [expr {$ws + $T / 2.0}]
                set pre [level [at $ts $ys $te] $vdd]
                if {$pre ne "X" && $pre != [dict get $exp $y]} {
                    set tc [lastcross $ts $ys $half $te $tsamp]
                    if {$tc ne ""} { set dmax [expr {max($dmax, $tc - ($te + $tr / 2.0))}] }
                }
            }
        }
        set prevexp $exp
    }
    set ta $T0; set tb [expr {$T0 + $N * $T}]
    set q [integ $ts [dict get $w i(vdd)] $ta $tb]
    set E [expr {-$vdd * $q / $N}]
    set Ec 0.0
    if {$clocked} {
        foreach c {clk clkb} {
            set vs [dict get $w v($c)]; set is [dict get $w i(v$c)]
            set p {}
            foreach v $vs i $is { lappend p [expr {-$v * $i}] }
            set Ec [expr {$Ec + [integ $ts $p $ta $tb] / $N}]
        }
    }
    append res [format "%s\t%s\t%g\t%d\t%d\t%.4e\t%.4e\t%.4e\t%s\n" $mode $vdd $T $N $ok $dmax $E $Ec [join $why {; }]]
    if {!$o(-keep)} { file delete $wf }
}
spit [file join $out sim.tsv] $res
puts -nonewline $res
puts "SIM $top [llength $plan] points in ${simsec}s"
