# tests/test_kitform.tcl -- schematics read as ngspice reads them.
# For every schematic batik reads in tests (cells/, tests/cases/generality/,
# tests/cases/spice/good_*, tests/cases/narrow/), ngspice 45 itself parses the
# file (its `listing`, with stand-in subcircuits and models for the kit's
# device names; .include/.lib/.end lines left out, nothing else changed), and
# its devices -- name, four nodes, W, L, nf, multiplier -- must equal
#   (1) batik's reader (batik/spice.tcl), and
#   (2) the kit form check/kitform.tcl writes (the LVS reference), where an
#       M card is an X card and a finger narrower than the template's
#       narrow_below carries the kit's narrow name and no other does.
# Planted: a schematic whose '$' comment is glued to a value ('W=0.36$x', no
# comment to ngspice) must be refused by both readers; one with a '//' comment
# inside a value ('W=0.36//x') must read as W=0.36 in all three; kitform on a
# missing file and on a device of another model must exit 1 with file and line.
set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT batik template.tcl]
source [file join $ROOT batik spice.tcl]
source [file join $ROOT check kitform.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set T [file join $ROOT build tests kitform]
file delete -force $T; file mkdir $T

# um VALUE -> microns, as the kit's decks mean them (.option scale=1e-6):
# SI suffixes, plain metres below 1e-3
proc um {v} {
    if {![regexp -nocase {^([-+0-9.e]+?)(u|n|p|m|meg)?$} $v -> n s]} { return "?$v" }
    set n [expr {double($n)}]
    switch -- [string tolower $s] {
        u { return [expr {$n}] } n { return [expr {$n*1e-3}] } p { return [expr {$n*1e-6}] }
        default { return [expr {abs($n) < 1e-3 ? $n*1e6 : $n}] }
    }
}
proc key {name nodes w l nf m} {
    return [format "%s %s w=%.4f l=%.4f nf=%g m=%g" [string tolower $name] [string tolower $nodes] $w $l $nf $m]
}

# ngspice's reading of FILE: list of {key model}
set KIT {sky130_fd_pr__nfet_01v8 nmos sky130_fd_pr__special_nfet_01v8 nmos sky130_fd_pr__pfet_01v8_hvt pmos sky130_fd_pr__special_pfet_01v8_hvt pmos}
set PARS {w l nf mult ad as pd ps nrd nrs sa sb sd}
proc ngspice_read {file tag} {
    set d "* ngspice reading of [file tail $file]\n"
    foreach {m t} $::KIT {
        append d ".subckt $m d g s b [join [lmap p $::PARS {expr {$p in {nf mult} ? "$p=1" : "$p=0"}}]]\nR1 d s 1k\n.ends\n"
        append d ".model $m $t level=54 version=4.5\n"
    }
    set sub ""; set np 0
    foreach line [split [slurp $file] \n] {
        if {[regexp -nocase {^\s*\.(include|lib|end)(\s|$)} $line]} continue
        append d $line \n
    }
    lassign [batik_ports $file] sub np
    append d "Xtop [join [lmap i [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 0 [expr {$np-1}]] {string cat n$i}]] $sub\n"
    append d ".control\nlisting\n.endc\n.end\n"
    spit [file join $::T $tag.sp] $d
    catch {exec ngspice -b [file join $::T $tag.sp] 2>@1} out
    spit [file join $::T $tag.log] $out
    set devs {}
    foreach line [split $out \n] {
        if {![regexp {^\s+\d+ : ([xm]\S*)\s+(.*)$} $line -> name rest]} continue
        if {[string tolower $name] eq "xtop"} continue
        set w [regexp -all -inline {\{[^\}]*\}|\S+} $rest]
        set nodes [lrange $w 0 3]; set model [lindex $w 4]; set vals [lrange $w 5 end]
        set p {}
        if {[string index $name 0] eq "m"} {
            foreach kv $vals { if {[regexp {^(\w+)=(.*)$} $kv -> k v]} { dict set p $k $v } }
        } else {
            foreach k $::PARS v $vals { if {$k ne ""} { dict set p $k $v } }
        }
        set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
        set m 1
        foreach k {m mult} { if {[dict exists $p $k] && [dict get $p $k] != 1} { set m [dict get $p $k] } }
        lappend devs [list [key $name $nodes [um [dict get $p w]] [um [dict get $p l]] $nf $m] $model]
    }
    return [list $devs $out]
}
# .subckt name and port count, by batik's reader (it is compared below anyway)
proc batik_ports {file} {
    set n [batik::spice::read $file]
    return [list [dict get $n name] [llength [dict get $n ports]]]
}
proc batik_read {file} {
    set n [batik::spice::read $file]
    set devs {}
    foreach dv [dict get $n devices] {
        dict with dv {
            lappend devs [list [key $name "$d $g $s $b" $w $l $nf $m] $type]
        }
    }
    return $devs
}
proc kit_read {file} {
    set t [kitform::convert [slurp $file] $file]
    set devs {}
    foreach line [split $t \n] {
        if {![regexp -nocase {^x} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set p {}
        foreach kv [lrange $w 6 end] { if {[regexp {^(\w+)=(.*)$} $kv -> k v]} { dict set p [string tolower $k] $v } }
        set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
        set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
        lappend devs [list [key [lindex $w 0] [lrange $w 1 4] [dict get $p w] [dict get $p l] $nf $m] [lindex $w 5]]
    }
    return $devs
}

set files [concat [lsort [glob -nocomplain -directory [file join $ROOT cells] *.spice]] \
    [lsort [glob -nocomplain -directory [file join $ROOT tests cases generality] *.spice]] \
    [lsort [glob -nocomplain -directory [file join $ROOT tests cases spice] good_*.spice]] \
    [lsort [glob -nocomplain -directory [file join $ROOT tests cases narrow] *.spice]]]
set i 0
foreach f $files {
    set tag [file rootname [file tail $f]]_[incr i]
    set rel [string range $f [string length $ROOT/] end]
    if {[catch {ngspice_read $f $tag} r]} { puts "FAIL kitform_ngspice $rel: $r"; continue }
    lassign $r ng out
    if {![llength $ng]} { puts "FAIL kitform_ngspice $rel: ngspice listed no device ([lindex [split $out \n] end])"; continue }
    set ngk [lsort [lmap x $ng {lindex $x 0}]]
    if {[catch {batik_read $f} br]} { puts "FAIL kitform_batik $rel: $br"; continue }
    set bk [lsort [lmap x $br {lindex $x 0}]]
    if {$bk eq $ngk} { puts "ok kitform_batik_reads_as_ngspice $rel: [llength $ngk] devices" } else {
        puts "FAIL kitform_batik_reads_as_ngspice $rel: batik {[lindex $bk 0]...} ngspice {[lindex $ngk 0]...}"
        foreach a $bk b $ngk { if {$a ne $b} { puts "  batik   $a\n  ngspice $b"; break } }
    }
    if {[catch {kit_read $f} kr]} { puts "FAIL kitform_reads_as_ngspice $rel: $kr"; continue }
    # kit form: M cards renamed X<name>
    set kk [lsort [lmap x $kr {lindex $x 0}]]
    set ngx [lsort [lmap x $ng {set k [lindex $x 0]; expr {[string index $k 0] eq "m" ? "x$k" : $k}}]]
    if {$kk eq $ngx} { puts "ok kitform_reads_as_ngspice $rel" } else {
        puts "FAIL kitform_reads_as_ngspice $rel"
        foreach a $kk b $ngx { if {$a ne $b} { puts "  kitform $a\n  ngspice $b"; break } }
    }
    # narrow name exactly where a finger is narrower than narrow_below
    set bad {}
    foreach x $kr {
        lassign $x k model
        regexp {w=([0-9.]+) l=\S+ nf=(\S+)} $k -> w nf
        set r [expr {[string match -nocase *nfet* $model] ? "n" : "p"}]
        set want [expr {$w / $nf < [batik::t rows $r narrow_below] - 1e-9 ? [batik::t rows $r narrow_model] : [batik::t rows $r model]}]
        if {![string equal -nocase $model $want]} { lappend bad "$k: $model, want $want" }
    }
    if {[llength $bad]} { puts "FAIL kitform_narrow_name $rel: [lindex $bad 0]" } else { puts "ok kitform_narrow_name $rel" }
}

# ---- planted
set P [file join $T plant]; file mkdir $P
set base ".subckt batik__p A Y VGND VNB VPB VPWR\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.36XX\n.ends\n"
spit $P/glued.spice [string map {XX $x} $base]
spit $P/slash.spice [string map {XX //x} $base]
foreach {k f} [list glued $P/glued.spice] {
    set e1 [catch {batik::spice::read $f} m1]
    set e2 [catch {kitform::convert [slurp $f] $f} m2]
    if {$e1 && $e2} { puts "ok planted_kitform_glued_dollar: refused by both ($m1 | $m2)" } else {
        puts "FAIL planted_kitform_glued_dollar: batik [expr {$e1 ? "refused" : "accepted"}], kitform [expr {$e2 ? "refused" : "accepted"}]"
    }
}
if {[catch {ngspice_read $P/glued.spice glued} r] || ![llength [lindex $r 0]]} {
    puts "ok planted_kitform_glued_dollar_ngspice: ngspice does not read it either"
} else { puts "FAIL planted_kitform_glued_dollar_ngspice: ngspice read [lindex $r 0]" }
set ng [lindex [ngspice_read $P/slash.spice slash] 0]
set b [batik_read $P/slash.spice]; set k [kit_read $P/slash.spice]
set want [key XN "Y A VGND VNB" 0.36 0.15 1 1]
if {[lsearch -exact [lmap x $ng {lindex $x 0}] [string tolower $want]] >= 0
    && [lsearch -exact [lmap x $b {lindex $x 0}] [string tolower $want]] >= 0
    && [lsearch -exact [lmap x $k {lindex $x 0}] [string tolower $want]] >= 0} {
    puts "ok planted_kitform_slash_comment: W=0.36//x read as W=0.36 by ngspice, batik and kitform"
} else { puts "FAIL planted_kitform_slash_comment: ngspice {$ng} batik {$b} kitform {$k}" }
foreach {k f want} [list missing $P/none.spice "none.spice:0:" model $P/model.spice "model.spice:3:"] {
    if {$k eq "model"} { spit $f [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt XX {}} $base] }
    set rc [catch {exec tclsh [file join $ROOT check kitform.tcl] $f $P/out_$k.spice} msg]
    if {$rc && [string match "*$want*" $msg] && ![file exists $P/out_$k.spice]} { puts "ok planted_kitform_bad_$k: exit 1, '$msg'" } else {
        puts "FAIL planted_kitform_bad_$k: rc $rc '$msg'"
    }
}
# the narrow name on both sides of narrow_below, per finger
set nb [batik::t rows n narrow_below]
foreach {w nf want} [list 0.41 1 special 0.42 1 plain 0.82 2 special 0.84 2 plain] {
    set f $P/edge_${w}_$nf.spice
    spit $f ".subckt batik__e A Y VGND VNB VPB VPWR\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=$w L=0.15 nf=$nf\n.ends\n"
    set m [lindex [lsearch -inline -index 0 [kit_read $f] xn*] 1]
    set exp [expr {$want eq "special" ? [batik::t rows n narrow_model] : [batik::t rows n model]}]
    if {$m eq $exp} { puts "ok kitform_narrow_edge W=$w nf=$nf (finger [expr {$w/$nf}], narrow below $nb): $m" } else {
        puts "FAIL kitform_narrow_edge W=$w nf=$nf: $m, want $exp"
    }
}
