#!/usr/bin/env tclsh
# tests/test_models.tcl -- char/models.tcl's per-geometry path equals the
# kit's libraries for the narrow devices, and a width no model covers is an
# error, on both sides of every limit.
#  (a) delays: inverters with sky130_fd_pr__special_nfet_01v8 W=0.36 (and
#      0.41, and 0.72 in two fingers), special_pfet_01v8_hvt W=0.36 and the
#      regular devices at 0.42, 5 fF load, at both CI corners: one session on
#      the per-geometry cards (both corners in one deck, as char.tcl runs)
#      against a fresh `.lib` of the kit library per corner, every delay
#      within DELAY_TOL. Flavour combined against libs.tech/combined,
#      flavour binned against libs.tech/ngspice (the kit library it copies).
#  (b) limits: check_widths / geom_models against the bins, and the kit's
#      own ngspice refusing the same widths (combined nfet_01v8 at 0.36,
#      special_nfet_01v8 at 0.42 and 0.30).
#  (c) netlist_for_corner: nfet_01v8 and special_nfet_01v8 lines go to their
#      own per-geometry subckts; a sky130_fd_pr__ device models.tcl does not
#      provide, or an M card of one, is an error naming file, line and model.
source [file join [file dirname [file normalize [info script]]] .. char common.tcl]

set DELAY_TOL 0.5   ;# percent
set run [file join $::ROOT build tests models]
file delete -force $run
file mkdir $run
write_spiceinit $run
set corners [lmap {cn spec} $::CORNERS {lindex $spec 0}]
set mdirs [dict create \
    combined [::charmodels::ensure [file join $run m_combined] $corners combined] \
    binned   [::charmodels::ensure [file join $run m_binned] $corners binned]]
set kitlib [dict create \
    combined [file join $::PDK_ROOT sky130A libs.tech combined sky130.lib.spice] \
    binned   [file join $::PDK_ROOT sky130A libs.tech ngspice sky130.lib.spice]]

proc ok {name msg} { puts "ok $name $msg" }
proc fail {name msg} { puts "FAIL $name: $msg" }

# ---- (a) delays ----------------------------------------------------------
# the DUTs: name -> {pmodel pW pnf nmodel nW nnf}
set duts {
    sn36   {pfet_01v8_hvt 0.42 1 special_nfet_01v8 0.36 1}
    sn41   {pfet_01v8_hvt 0.42 1 special_nfet_01v8 0.41 1}
    sn72f2 {pfet_01v8_hvt 0.84 2 special_nfet_01v8 0.72 2}
    sp36   {special_pfet_01v8_hvt 0.36 1 nfet_01v8 0.42 1}
    n42    {pfet_01v8_hvt 0.42 1 nfet_01v8 0.42 1}
}
set net ""
foreach {d spec} $duts {
    lassign $spec pm pw pnf nm nw nnf
    append net ".subckt inv_$d A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__$pm W=$pw L=0.15 nf=$pnf
XN0 Y A VGND VNB sky130_fd_pr__$nm W=$nw L=0.15 nf=$nnf
.ends inv_$d\n"
}
spit [file join $run duts.spice] $net

# benches of every DUT on corner suffix SFX (subckt names SUB_<d>SFX)
proc benches {sfx vdd} {
    set b ""; set m ""
    set h [expr {$vdd/2.0}]
    foreach {d -} $::duts {
        set k ${d}$sfx
        append b "X$k a$k y$k 0 0 vp$k vp$k inv_$d$sfx\nvp$k vp$k 0 $vdd\nva$k a$k 0 pulse(0 $vdd 100p 20p 20p 1n 2n)\nc$k y$k 0 5f\n"
        append m "meas tran tphl_$k trig v(a$k) val=$h rise=1 targ v(y$k) val=$h fall=1\n"
        append m "meas tran tplh_$k trig v(a$k) val=$h fall=1 targ v(y$k) val=$h rise=1\n"
    }
    return [list $b $m]
}

set res {}
dict for {fl mdir} $mdirs {
    # fresh load of the kit library, one deck per corner
    foreach {cn spec} $::CORNERS {
        lassign $spec p temp vdd
        lassign [benches "" $vdd] b m
        set deck [file join $run kit_${fl}_$p.sp]
        spit $deck "* fresh $fl $cn\n.lib [dict get $kitlib $fl] $p\n.temp $temp\n$net\n$b.control\ntran 1p 2n\n$m.endc\n.end\n"
        lassign [run_ngspice $run [file tail $deck]] t o
        dict set res $fl kit $p [meas_values $o]
        dict set res $fl kit_t $p $t
    }
    # one session: both corners' per-geometry cards in one deck
    set deck "* per-geometry $fl\n.include [file join $mdir common.spice]\n"
    set ctl ""
    foreach {cn spec} $::CORNERS {
        lassign $spec p temp vdd
        set g {}
        set nl [::charmodels::netlist_for_corner $net $p g duts.spice]
        spit [file join $run geom_${fl}_$p.models] [::charmodels::geom_models $mdir $p $g]
        lassign [benches _$p $vdd] b m
        append deck ".include [file join $run geom_${fl}_$p.models]\n$nl\n$b"
        append ctl "option temp=$temp\ntran 1p 2n\n$m"
    }
    spit [file join $run geom_$fl.sp] "$deck.control\n$ctl.endc\n.end\n"
    lassign [run_ngspice $run geom_$fl.sp] t o
    dict set res $fl geom [meas_values $o]
    dict set res $fl geom_t $t

    set rows {}
    set worst 0; set missing {}
    foreach {cn spec} $::CORNERS {
        set p [lindex $spec 0]
        foreach {d -} $duts {
            foreach a {tphl tplh} {
                set kv [dict get $res $fl kit $p]
                set gv [dict get $res $fl geom]
                if {![dict exists $kv ${a}_$d] || ![dict exists $gv ${a}_${d}_$p]} { lappend missing "$p $d $a"; continue }
                set k [expr {[dict get $kv ${a}_$d]*1e12}]
                set s [expr {[dict get $gv ${a}_${d}_$p]*1e12}]
                set e [expr {abs($s-$k)/$k*100}]
                if {$e > $worst} { set worst $e }
                lappend rows [format "%-3s %-7s %-4s kit %8.3f ps  per-geometry %8.3f ps  %.4f %%" $p $d $a $k $s $e]
            }
        }
    }
    spit [file join $run delays_$fl.txt] "[join $rows \n]\n"
    set sn [lsearch -all -inline -glob $rows "* sn36 *"]
    if {[llength $missing]} {
        fail models_equal_kit_$fl "no delay for [join $missing {, }] ([file join $run geom_$fl.sp], kit_${fl}_*.sp)"
    } elseif {$worst > $DELAY_TOL} {
        fail models_equal_kit_$fl "worst delay difference [format %.4f $worst] % > $DELAY_TOL % ([file join $run delays_$fl.txt])"
    } else {
        ok models_equal_kit_$fl "[llength $rows] delays ([expr {[llength $duts]/2}] inverters x [llength $corners] corners x 2 edges), worst [format %.4f $worst] % <= $DELAY_TOL %; W=0.36 special nFET: [join [lmap r $sn {regsub -all {\s+} $r { }}] {; }]"
    }
}

# ---- (b) limits ----------------------------------------------------------
# check_widths on a one-device netlist -> offending lines
proc flagged {fl p model w {nf 1}} {
    set t "* one device\n.subckt d A Y VGND VNB VPB VPWR\nXN0 Y A VGND VNB sky130_fd_pr__$model W=$w L=0.15 nf=$nf\n.ends\n"
    return [::charmodels::check_widths $t $p [dict get $::mdirs $fl] one.spice]
}
# {flavour model W nf covered?}: both sides of each limit
set cases {
    combined nfet_01v8         0.42  1 1
    combined nfet_01v8         0.419 1 0
    combined nfet_01v8         0.36  1 0
    combined special_nfet_01v8 0.36  1 1
    combined special_nfet_01v8 0.359 1 0
    combined special_nfet_01v8 0.30  1 0
    combined special_nfet_01v8 0.419 1 1
    combined special_nfet_01v8 0.42  1 0
    combined special_nfet_01v8 0.72  2 1
    combined special_nfet_01v8 0.84  2 0
    combined special_pfet_01v8_hvt 0.36 1 1
    combined special_pfet_01v8_hvt 0.42 1 0
    combined pfet_01v8_hvt     0.42  1 1
    combined pfet_01v8_hvt     0.36  1 0
    binned   nfet_01v8         0.36  1 1
    binned   nfet_01v8         0.359 1 0
    binned   special_nfet_01v8 0.36  1 1
    binned   special_nfet_01v8 0.30  1 0
}
set wrong {}
set n 0
foreach {fl model w nf want} $cases {
    foreach p $corners {
        incr n
        set bad [flagged $fl $p $model $w $nf]
        set got [expr {[llength $bad] == 0}]
        if {$got != $want} { lappend wrong "$fl $p $model W=$w nf=$nf: [expr {$want ? "covered, but flagged: [lindex $bad 0]" : "not covered, but not flagged"}]" }
        if {!$want && [llength $bad] && ![string match "one.spice:3: XN0 sky130_fd_pr__$model W=[format %g $w] L=0.15 nf=$nf: no bin*corner $p*" [lindex $bad 0]]} {
            lappend wrong "$fl $p $model W=$w: message does not name file:line, device, W, L, nf and corner: [lindex $bad 0]"
        }
    }
}
if {[llength $wrong]} { fail check_widths_limits "[llength $wrong] of $n: [join [lrange $wrong 0 3] {; }]" } else {
    ok check_widths_limits "$n cases (flavour x model x W x corner), both sides of every bin edge; e.g. [lindex [flagged combined tt nfet_01v8 0.36] 0]"
}

# geom_models errors for a geometry no bin covers, naming device, W, L, nf, corner
set wrong {}
foreach {fl dev w nf} {combined nfet_01v8 0.36 1 combined special_nfet_01v8 0.42 1 combined special_nfet_01v8 0.3 1 combined special_nfet_01v8 0.84 2} {
    foreach p $corners {
        if {![catch {::charmodels::geom_models [dict get $mdirs $fl] $p [list [list $dev $w 0.15 $nf]]} err]} {
            lappend wrong "$fl $p $dev W=$w nf=$nf: no error"
        } elseif {![string match "*sky130_fd_pr__$dev *W=[format %g $w] L=0.15 nf=$nf*corner $p*" $err]} {
            lappend wrong "$fl $p $dev W=$w: '$err'"
        }
    }
    if {[catch {::charmodels::geom_models [dict get $mdirs $fl] tt [list [list $dev 0.36 0.15 1]]}] && $dev eq "special_nfet_01v8"} {
        lappend wrong "$fl $dev W=0.36: refused"
    }
}
if {[llength $wrong]} { fail geom_models_no_bin "[join $wrong {; }]" } else { ok geom_models_no_bin "every uncovered geometry an error naming device, W, L, nf and corner" }

# the kit's own ngspice refuses the same widths (fresh load of libs.tech/combined, tt)
set wrong {}
foreach {model w} {nfet_01v8 0.36 special_nfet_01v8 0.42 special_nfet_01v8 0.30} {
    set deck kitref_${model}_$w.sp
    spit [file join $run $deck] "* kit refuses?\n.lib [dict get $kitlib combined] tt\nXN0 y a 0 0 sky130_fd_pr__$model W=$w L=0.15\nva a 0 1.8\nry y 0 1k\n.control\nop\nprint v(y)\n.endc\n.end\n"
    lassign [run_ngspice $run $deck] t o
    if {![regexp -nocase {could not find a valid modelname} $o]} { lappend wrong "$model W=$w: the kit simulated it ([lindex [split [string trim $o] \n] end])" }
}
if {[llength $wrong]} { fail kit_refuses_same_widths "[join $wrong {; }]" } else {
    ok kit_refuses_same_widths "libs.tech/combined at tt: 'could not find a valid modelname' for nfet_01v8 W=0.36, special_nfet_01v8 W=0.42 and W=0.30 (its W=0.36..0.41 and nfet 0.42 ran in (a))"
}

# ---- (c) netlist_for_corner ----------------------------------------------
set t ".subckt c A Y VGND VNB VPB VPWR\nXN0 Y A m VNB sky130_fd_pr__nfet_01v8\n+ W=0.42 L=0.15\nXN1 m A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15\nXN2 m A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n"
set g {}
set nl [::charmodels::netlist_for_corner $t tt g c.spice]
set want {{nfet_01v8 0.42 0.15 1} {special_nfet_01v8 0.36 0.15 1}}
if {$g eq $want && [regexp {\nXN0 Y A m VNB nfet_01v8_tt_g0  W=0.42} $nl] && [regexp {\nXN1 m A VGND VNB special_nfet_01v8_tt_g1 W} $nl]
    && [regexp {\nXN2 m A VGND VNB nfet_01v8_tt_g0 W} $nl]} {
    ok netlist_for_corner_names "nfet_01v8 and special_nfet_01v8 lines go to their own per-geometry subckts ($g)"
} else { fail netlist_for_corner_names "geometries '$g', netlist:\n$nl" }

set wrong {}
foreach {line model why} {
    "XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15" sky130_fd_pr__nfet_01v8_lvt "no device char/models.tcl provides"
    "XN3 Y A VGND VNB sky130_fd_pr__special_nfet_01v8_lvt W=0.42 L=0.15" sky130_fd_pr__special_nfet_01v8_lvt "no device char/models.tcl provides"
    "MN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" sky130_fd_pr__nfet_01v8 "M card"
    "XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15" sky130_fd_pr__nfet_01v8 "plain w"
} {
    set bad ".subckt c A Y VGND VNB VPB VPWR\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ W=0.42 L=0.15\n$line\n.ends\n"
    set g {}
    if {![catch {::charmodels::netlist_for_corner $bad tt g bad.spice} err]} { lappend wrong "'$line' passed"; continue }
    if {![string match "bad.spice:4: XN3: $model *$why*" $err] && ![string match "bad.spice:4: MN3: $model *$why*" $err]} { lappend wrong "'$line': '$err'" }
    set cw [::charmodels::check_widths $bad tt [dict get $mdirs combined] bad.spice]
    if {[llength $cw] != 1 || ![string match "bad.spice:4: *$model*" [lindex $cw 0]]} { lappend wrong "check_widths '$line': '$cw'" }
}
if {[llength $wrong]} { fail netlist_unknown_device "[join $wrong {; }]" } else {
    ok netlist_unknown_device "an unprovided sky130_fd_pr__ model (nfet_01v8_lvt, special_nfet_01v8_lvt), an M card and a W with a unit are errors naming file:line and model, in netlist_for_corner and check_widths"
}
