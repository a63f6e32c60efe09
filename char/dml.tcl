#!/usr/bin/env tclsh
# char/dml.tcl -- DML dynamic-mode verification (issue 6).
#
#   tclsh char/dml.tcl [-cells "dmlnand2b_1 ..."] [-netlists DIR] [-out reports/dml.tsv]
#                      [-run build/dml] [-jobs N] [-iters K] [-hold_us U]
#                      [-ed 0|1] [-fault FILE:CELL ...]
#
# For every DML cell of cells/hd_neighbours.tsv (static_clk 0 or 1):
#  1. precharge margin at tt_025C_1v80 and ss_100C_1v60: bisection on the
#     precharge pulse width W (CLK 50 %-to-50 %) of the shortest W after which
#     the evaluation gives the right output for EVERY input vector;
#  2. retention at ss_100C_1v60 and ss_100C_1v40 (hottest ss corner of the hd
#     Liberty set; the ss models are voltage-independent, the supply is a
#     source): the evaluation phase is held HOLD us with every input vector that
#     leaves the output on the dynamic (precharged) side, for the cell and for a
#     generated test-only variant with its complementary network removed;
#  3. dynamic-mode delay and energy per cycle ("Dual Mode Logic - High speed
#     and energy efficient address decoder", Eq. 1, E = VDD/N * integral of
#     supply current over N operations) beside the same cell in static mode
#     (CLK held) and its sky130_fd_sc_hd neighbour, whose kit netlist is read
#     from $PDK_ROOT/.../sky130_fd_sc_hd/spice and instantiated (converted to
#     corner-suffixed device names in the run directory only).
# Everything of one worker (its cells, every corner) is ONE circuit in ONE
# ngspice session: the corner-suffixed per-geometry models of char/models.tcl
# are parsed once; each transient runs at one temperature ("option temp"),
# the benches of the other temperature ride along unused.
# Netlists: NETLIST_DIR or -netlists DIR (NAME.spice with .subckt batik__NAME,
# e.g. build/pex for the extracted netlists). -fault FILE:CELL adds a planted
# fault: FILE's first subckt (a schematic, in the kit's device form), wired
# with CELL's pin order, judged as CELL.
source [file join [file dirname [info script]] cells.tcl]
source [file join $::ROOT check kitform.tcl]

# ---- method constants (stated in the report header) ----------------------
set ::DML(tr)      20e-12   ;# CLK and input ramps (0-100 %)
set ::DML(td)      200e-12  ;# precharge edge / input change in the margin bench
set ::DML(Ts)      20e-12   ;# precharge-side vectors sampled at eval edge + Ts
set ::DML(Wmax)    2e-9     ;# bisection bracket [tr, Wmax]
set ::DML(T)       2e-9     ;# delay/energy: period (one operation)
# every vector sampled at eval edge + Tev: the end of the evaluation phase of
# the clock these benches (and the chain's dynamic mode) run at, T/2
set ::DML(Tev)     [expr {$::DML(T)/2}]
set ::DML(N)       8        ;# operations integrated (after one warm-up cycle)
set ::DML(seq)     {00 01 11 10 00 10 11 01 00} ;# A B per cycle, cycle 0 = warm-up
# retention bench precharge width: long enough that the output reaches its
# rail before the hold starts (precharge speed is the margin bench's subject;
# at 1 ns a drive-2 footed cell at ss_100C_1v40 was still rising, 1.23 of 1.40 V)
set ::DML(tpre)    5e-9
# corners: name -> {process temp vdd}
set ::DMLC {
    tt_025C_1v80 {tt 25 1.80}
    ss_100C_1v60 {ss 100 1.60}
    ss_100C_1v40 {ss 100 1.40}
}
# spec/batik.tcl: the CI corners; retention = the largest sag allowed over the
# held evaluation phase, in VDD (a precharge-margin vector must reach
# common.tcl's ::SWING)
set ::RET_TOL [spec tol retention]
set ::RET_CORNERS {ss_100C_1v60 ss_100C_1v40}
# the precharge margin at the CI corners and at every ss corner the retention
# test holds (a cell that retains at ss_100C_1v40 must also precharge there)
set ::MARGIN_CORNERS [lmap {c s} $::DMLC {
    if {$c ni [concat [spec ci_corners] $::RET_CORNERS]} continue
    set c
}]
set ::ED_CORNERS [spec ci_corners]

proc f {x} { return [format %.6g $x] }

# Load: 4 x the A-pin capacitance of sky130_fd_sc_hd__inv_1 (kit tt Liberty).
proc dml_load {} {
    set fh [open [hd_lib_file tt_025C_1v80]]
    set in 0; set c ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*cell \("sky130_fd_sc_hd__inv_1"\)} $line]} { set in 1; continue }
        if {$in && [regexp {^\s*capacitance\s*:\s*([0-9.eE+-]+)} $line -> c]} break
    }
    close $fh
    if {$c eq ""} { error "no inv_1 capacitance in the hd Liberty" }
    return [list [expr {4*$c*1e-12}] $c]
}

# ---- netlists ---------------------------------------------------------------
proc first_subckt {text} {
    regsub -all {\n\+} $text { } t
    if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $t -> n pins]} { error "no subckt" }
    return [list $n [lmap p $pins {if {[string match *=* $p]} continue; set p}]]
}

# Rename subckt NAME -> NEW everywhere in TEXT.
proc rename_subckt {text name new} {
    regsub -all "(^|\[^A-Za-z0-9_\])[string map {. \\.} $name](?!\[A-Za-z0-9_\])" $text "\\1$new" text
    return $text
}

proc is_rail {n} { return [regexp -nocase {^(VPWR|VGND|VPB|VNB)([^A-Za-z0-9_]|$)} $n] }

# Test-only variant without the complementary network: the devices of the
# complementary type (pFETs in Type-A, nFETs in Type-B) in the channel-
# connected region of the output (through their channels and through
# resistors, for extracted netlists), except the CLK-gated ones, are deleted.
# CLK, or one of its extracted sub-nodes (CLK.t4 in a pex netlist)
proc is_clk {net} { regexp {^CLK(\.|$)} $net }

proc strip_keeper {text out type} {
    regsub -all {\n\+} $text { } text
    set kind [expr {$type == 1 ? "pfet" : "nfet"}]
    set lines [split $text \n]
    set seen [dict create $out 1]; set todo [list $out]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach l $lines {
            set t [regexp -inline -all {\S+} $l]
            set nb {}
            if {[regexp -nocase "^x.*sky130_fd_pr__(?:special_)?${kind}_" $l]} {
                lassign $t - d g s
                if {[is_clk $g]} continue
                if {$d eq $n} { lappend nb $s } elseif {$s eq $n} { lappend nb $d }
            } elseif {[regexp -nocase {^r} $l]} {
                lassign $t - a b
                if {$a eq $n} { lappend nb $b } elseif {$b eq $n} { lappend nb $a }
            }
            foreach m $nb {
                if {![is_rail $m] && ![dict exists $seen $m]} { dict set seen $m 1; lappend todo $m }
            }
        }
    }
    set r {}; set cut 0
    foreach l $lines {
        set t [regexp -inline -all {\S+} $l]
        if {[regexp -nocase "^x.*sky130_fd_pr__(?:special_)?${kind}_" $l]} {
            lassign $t - d g s
            if {![is_clk $g] && ([dict exists $seen $d] || [dict exists $seen $s])} { incr cut; lappend r "* removed (no keeper): $l"; continue }
        }
        lappend r $l
    }
    if {!$cut} { error "strip_keeper: nothing removed" }
    return [join $r \n]
}

# sky130_fd_sc_hd cell text from the kit netlist, lengths in um (scale 1u).
proc hd_text {hd} {
    if {![info exists ::HDSPICE]} {
        set ::HDSPICE [slurp [file join $::PDK_ROOT sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    }
    if {![regexp -line -indices "^\\.subckt sky130_fd_sc_hd__$hd\\s" $::HDSPICE m]} { error "no hd $hd" }
    regexp -line -indices -start [lindex $m 0] {^\.ends} $::HDSPICE e
    set t [string range $::HDSPICE [lindex $m 0] [lindex $e 1]]
    set out {}
    foreach l [split $t \n] {
        while {[regexp -nocase -indices {\m([wl])=([-+0-9.eE]+)u\M} $l all k v]} {
            set val [expr {[string range $l {*}$v]*1e-6}]
            set l [string replace $l {*}$all "[string range $l {*}$k]=[format %.4g $val]"]
        }
        lappend out $l
    }
    return [join $out \n]
}

# ---- units --------------------------------------------------------------------
# unit: dict name subckt pins(good order) text info role(dml|nk|hd|fault)
proc make_units {cells faults table} {
    set units {}
    foreach cell $cells {
        set info [dict get $table $cell]
        set txt [slurp [file join $::NETLIST_DIR $cell.spice]]
        lassign [first_subckt $txt] sub pins
        set txt [rename_subckt $txt $sub u_$cell]
        dict set units $cell [dict create name $cell subckt u_$cell pins $pins text $txt info $info role dml cell $cell]
        set nk [strip_keeper [rename_subckt $txt u_$cell u_nk_$cell] [dict get $info output] [dict get $info static_clk]]
        dict set units nk_$cell [dict create name nk_$cell subckt u_nk_$cell pins $pins text $nk info $info role nk cell $cell]
        set hd [dict get $info hd]
        if {![dict exists $units hd_$hd]} {
            set ht [hd_text $hd]
            lassign [first_subckt $ht] hs hpins
            dict set units hd_$hd [dict create name hd_$hd subckt u_hd_$hd pins $hpins text [rename_subckt $ht $hs u_hd_$hd] info $info role hd cell $cell]
        }
    }
    foreach fc $faults {
        lassign [split $fc :] file cell
        set info [dict get $table $cell]
        lassign [first_subckt [slurp [file join $::NETLIST_DIR $cell.spice]]] - pins
        # a planted fault is a hand-written schematic: simulated in the kit's
        # device form (check/kitform.tcl), as the schematics are everywhere
        set txt [::kitform::convert [slurp $file] $file]
        lassign [first_subckt $txt] sub -
        set nm fault_[file rootname [file tail $file]]
        dict set units $nm [dict create name $nm subckt u_$nm pins $pins text [rename_subckt $txt $sub u_$nm] info $info role fault cell $cell]
    }
    return $units
}

# instance line: connect by position; MAP pin -> net
proc inst {name unit p map} {
    set conn {}
    foreach q [dict get $unit pins] {
        if {[dict exists $map $q]} { lappend conn [dict get $map $q]
        } elseif {$q in {VGND VNB}} { lappend conn 0
        } else { error "$name: pin $q unconnected" }
    }
    return "X$name $conn [dict get $unit subckt]_$p\n"
}

proc clk_levels {info vdd} {
    # returns {eval_level precharge_level}
    if {[dict get $info static_clk]} { return [list $vdd 0] } else { return [list 0 $vdd] }
}
proc pwl {pts} { return "pwl([join [lmap x $pts {f $x}]])" }

# ---- deck ---------------------------------------------------------------------
# Returns {circuit control meta}
proc build_deck {units load iters hold} {
    global DML
    set tr $DML(tr); set td $DML(td)
    set net ""; set ctl "option noinit\n"
    set meta [dict create margin {} ret {} ed {}]
    set geoms(tt) {}; set geoms(ss) {}
    set procs [lsort -unique [lmap {c s} $::DMLC {lindex $s 0}]]
    foreach p $procs {
        foreach {nm u} $units {
            append net [::charmodels::netlist_for_corner [dict get $u text] $p geoms($p) "netlist of [dict get $u name]"] \n
        }
    }
    set k 0
    # supplies per corner (margin and retention benches share them)
    foreach {c s} $::DMLC { lassign $s p temp vdd; append net "VS_$c vs_$c 0 $vdd\n" }
    # --- 1. margin benches
    foreach c $::MARGIN_CORNERS {
        lassign [dict get $::DMLC $c] p temp vdd
        foreach {nm u} $units {
            if {[dict get $u role] ni {dml fault}} continue
            set info [dict get $u info]
            lassign [clk_levels $info $vdd] ev pr
            set pv [expr {1 - [dict get $info static_clk]}]   ;# precharge value: A 1, B 0
            set pv [expr {[dict get $info static_clk] ? 1 : 0}]
            set init ""
            foreach v [vectors $info] { if {[fval $info $v] != $pv} { set init $v; break } }
            set U m[incr k]
            append net "VCK_$U ck_$U 0 pulse([f $ev] [f $pr] [f $td] [f $tr] [f $tr] [f [expr {$DML(Wmax)-$tr}]] 1)\n"
            set vl {}
            foreach v [vectors $info] {
                set j "${U}_$v"
                set map [dict create CLK ck_$U [dict get $info output] y_$j VPWR vs_$c VPB vs_$c]
                foreach q [data_inputs $info] b0 [split $init ""] b1 [split $v ""] {
                    dict set map $q ${q}_$j
                    append net "VI_${q}_$j ${q}_$j 0 [pwl [list 0 [expr {$b0*$vdd}] $td [expr {$b0*$vdd}] [expr {$td+$tr}] [expr {$b1*$vdd}]]]\n"
                }
                append net [inst $j $u $p $map] "C_$j y_$j 0 [f $load]\n"
                lappend vl [list $v [fval $info $v]]
            }
            dict lappend meta margin [dict create U $U unit $nm corner $c vdd $vdd pv $pv vecs $vl]
        }
    }
    # --- 2. retention benches
    set tpre $DML(tpre)
    set te [expr {$td + $tr/2 + $tpre}]
    set tend [expr {$te + $hold}]
    foreach c $::RET_CORNERS {
        lassign [dict get $::DMLC $c] p temp vdd
        foreach {nm u} $units {
            if {[dict get $u role] ni {dml nk}} continue
            set info [dict get $u info]
            lassign [clk_levels $info $vdd] ev pr
            set pv [expr {[dict get $info static_clk] ? 1 : 0}]
            set init ""
            foreach v [vectors $info] { if {[fval $info $v] != $pv} { set init $v; break } }
            set U r[incr k]
            append net "VCK_$U ck_$U 0 pulse([f $ev] [f $pr] [f $td] [f $tr] [f $tr] [f [expr {$tpre-$tr}]] 1)\n"
            foreach v [vectors $info] {
                if {[fval $info $v] != $pv} continue
                set j "${U}_$v"
                set map [dict create CLK ck_$U [dict get $info output] y_$j VPWR vs_$c VPB vs_$c]
                foreach q [data_inputs $info] b0 [split $init ""] b1 [split $v ""] {
                    dict set map $q ${q}_$j
                    append net "VI_${q}_$j ${q}_$j 0 [pwl [list 0 [expr {$b0*$vdd}] $td [expr {$b0*$vdd}] [expr {$td+$tr}] [expr {$b1*$vdd}]]]\n"
                }
                append net [inst $j $u $p $map] "C_$j y_$j 0 [f $load]\n"
                dict lappend meta ret [dict create U $U j $j unit $nm cell [dict get $u cell] role [dict get $u role] corner $c vdd $vdd pv $pv vec $v]
            }
        }
    }
    # --- 3. delay / energy benches: dyn (CLK clocked), static (CLK held), hd
    set T $DML(T); set N $DML(N); set seq $DML(seq)
    set ted [expr {$T*[llength $seq]}]
    foreach c $::ED_CORNERS {
        lassign [dict get $::DMLC $c] p temp vdd
        foreach {nm u} $units {
            if {[dict get $u role] ne "dml"} continue
            set info [dict get $u info]
            lassign [clk_levels $info $vdd] ev pr
            set pv [expr {[dict get $info static_clk] ? 1 : 0}]
            set hd [dict get $info hd]
            foreach mode {dyn static hd} {
                set U e[incr k]
                set uu [expr {$mode eq "hd" ? [dict get $units hd_$hd] : $u}]
                set map [dict create [dict get $info output] y_$U VPWR vp_$U VPB vp_$U]
                if {$mode eq "hd"} { set map [dict create [lindex [dict get $uu pins] end] y_$U VPWR vp_$U VPB vp_$U] }
                append net "VP_$U vp_$U 0 [f $vdd]\n"
                set ncyc [llength $seq]
                if {$mode eq "dyn"} {
                    # precharge in the first half of each cycle, evaluate in the
                    # second (finite PWL: quiet after the window)
                    set pts [list 0 $ev]
                    for {set i 0} {$i < $ncyc} {incr i} {
                        set t0 [expr {$i*$T}]
                        lappend pts $t0 $ev [expr {$t0+$tr}] $pr [expr {$t0+$T/2}] $pr [expr {$t0+$T/2+$tr}] $ev
                    }
                    append net "VCK_$U ck_$U 0 [pwl [lrange $pts 2 end]]\n"
                    dict set map CLK ck_$U
                } elseif {$mode eq "static"} {
                    append net "VCK_$U ck_$U 0 [f $ev]\n"
                    dict set map CLK ck_$U
                }
                set di [data_inputs $info]
                set pst [prech_state $info]
                foreach q $di qi [lsearch -all $di *] {
                    set pts {}
                    if {$mode eq "dyn"} {
                        # chain-like: inputs in the precharge state of a DML
                        # driver during precharge, the vector during evaluation
                        set b0 [string index $pst $qi]
                        for {set i 0} {$i < $ncyc} {incr i} {
                            set t0 [expr {$i*$T}]
                            set prevb [expr {$i ? [string index [lindex $seq [expr {$i-1}]] $qi] : $b0}]
                            set b [string index [lindex $seq $i] $qi]
                            lappend pts $t0 [expr {$prevb*$vdd}] [expr {$t0+$tr}] [expr {$b0*$vdd}] \
                                [expr {$t0+$T/2}] [expr {$b0*$vdd}] [expr {$t0+$T/2+$tr}] [expr {$b*$vdd}]
                        }
                    } else {
                        set prev [string index [lindex $seq 0] $qi]
                        lappend pts 0 [expr {$prev*$vdd}]
                        for {set i 1} {$i < $ncyc} {incr i} {
                            set b [string index [lindex $seq $i] $qi]
                            if {$b ne $prev} { lappend pts [expr {$i*$T}] [expr {$prev*$vdd}] [expr {$i*$T+$tr}] [expr {$b*$vdd}] }
                            set prev $b
                        }
                    }
                    append net "VI_${q}_$U ${q}_$U 0 [pwl $pts]\n"
                    dict set map $q ${q}_$U
                }
                append net [inst $U $uu $p $map] "C_$U y_$U 0 [f $load]\n"
                dict lappend meta ed [dict create U $U unit $nm corner $c vdd $vdd pv $pv mode $mode info $info]
            }
        }
    }
    # ---- control ----------------------------------------------------------
    set h [expr {0.5}]
    set tstop [expr {$td + $tr + $DML(Wmax) + $DML(Tev) + 50e-12}]
    foreach m [dict get $meta margin] {
        set U [dict get $m U]
        append ctl "let lo_$U = [f $tr]\nlet hi_$U = [f $DML(Wmax)]\n"
    }
    set temps {}
    foreach c $::MARGIN_CORNERS { dict lappend temps [lindex [dict get $::DMLC $c] 1] $c }
    for {set it 0} {$it <= $iters} {incr it} {
        dict for {temp cs} $temps {
            append ctl "echo ITER $it $temp\noption temp=$temp\n"
            set mm ""; set post ""
            foreach m [dict get $meta margin] {
                if {[dict get $m corner] ni $cs} continue
                set U [dict get $m U]; set vdd [dict get $m vdd]
                set info [dict get [dict get $units [dict get $m unit]] info]
                lassign [clk_levels $info $vdd] ev pr
                if {$it == 0} { append ctl "let w_$U = hi_$U\n" } else { append ctl "let w_$U = (lo_$U + hi_$U)/2\n" }
                append ctl "let pw_$U = w_$U - [f $tr]\nlet ta_$U = [f [expr {$td+$tr/2+$DML(Ts)}]] + w_$U\nlet tb_$U = [f [expr {$td+$tr/2+$DML(Tev)}]] + w_$U\n"
                append ctl "alter @VCK_$U\[pulse\] = \[ [f $ev] [f $pr] [f $td] [f $tr] [f $tr] \$&pw_$U 1 \]\n"
                set thr [f [expr {(1.0-$::SWING)*$vdd}]]
                set okx {}
                foreach vv [dict get $m vecs] {
                    lassign $vv v fv
                    set j ${U}_$v
                    set rail [f [expr {$fv*$vdd}]]
                    append mm "meas tran yb_$j find v(y_$j) at=\$&tb_$U\n"
                    lappend okx "(abs(yb_$j - $rail) le $thr)"
                    if {$fv == [dict get $m pv]} {
                        append mm "meas tran ya_$j find v(y_$j) at=\$&ta_$U\n"
                        lappend okx "(abs(ya_$j - $rail) le $thr)"
                    }
                }
                append post "let ok_$U = [join $okx *]\nlet nlo_$U = ok_$U*lo_$U + (1-ok_$U)*w_$U\nlet nhi_$U = ok_$U*w_$U + (1-ok_$U)*hi_$U\n"
                append post "set s_lo_$U = \"\$&nlo_$U\"\nset s_hi_$U = \"\$&nhi_$U\"\n"
                if {$it == 0} { append post "set s_okmax_$U = \"\$&ok_$U\"\n" }
            }
            # stop after the widest pulse still bracketed
            set tmx "let mx = 0\n"
            foreach m [dict get $meta margin] {
                if {[dict get $m corner] ni $cs} continue
                set U [dict get $m U]
                append tmx "let mx = mx + (w_$U - mx)*(w_$U gt mx)\n"
            }
            append ctl $tmx "let tsp = mx + [f [expr {$td+$tr+$DML(Tev)+50e-12}]]\n"
            append ctl "tran 1p \$&tsp 0 20p\n$mm$post" "destroy all\n"
            foreach m [dict get $meta margin] {
                if {[dict get $m corner] ni $cs} continue
                set U [dict get $m U]
                append ctl "let lo_$U = \$s_lo_$U\nlet hi_$U = \$s_hi_$U\n"
            }
        }
    }
    foreach m [dict get $meta margin] {
        set U [dict get $m U]
        append ctl "echo MARGIN $U \$s_okmax_$U \$&lo_$U \$&hi_$U\n"
    }
    # retention: one transient at 100 C
    set rt [lsort -unique [lmap c $::RET_CORNERS {lindex [dict get $::DMLC $c] 1}]]
    if {[llength $rt] != 1} { error "retention corners must share one temperature" }
    append ctl "echo RETENTION\noption temp=$rt\noption chgtol=1e-14\ntran 10p [f $tend] 0 [f [expr {$hold/200.0}]]\noption chgtol=1e-17\n"
    set from [f [expr {$te + 100e-12}]]
    foreach m [dict get $meta ret] {
        set j [dict get $m j]; set vdd [dict get $m vdd]
        append ctl "meas tran rmin_$j min v(y_$j) from=$from to=[f $tend]\nmeas tran rmax_$j max v(y_$j) from=$from to=[f $tend]\nmeas tran rend_$j find v(y_$j) at=[f $tend]\nmeas tran rst_$j find v(y_$j) at=$from\n"
        if {[dict get $m pv]} {
            append ctl "meas tran rfail_$j when v(y_$j)=[f [expr {(1.0-$::RET_TOL)*$vdd}]] fall=1 td=$from\n"
        } else {
            append ctl "meas tran rfail_$j when v(y_$j)=[f [expr {$::RET_TOL*$vdd}]] rise=1 td=$from\n"
        }
    }
    append ctl "destroy all\n"
    # delay / energy
    set temps {}
    foreach c $::ED_CORNERS { dict lappend temps [lindex [dict get $::DMLC $c] 1] $c }
    dict for {temp cs} $temps {
        append ctl "echo EDRUN $temp\noption temp=$temp\ntran 1p [f $ted] 0 10p\n"
        foreach m [dict get $meta ed] {
            if {[dict get $m corner] ni $cs} continue
            set U [dict get $m U]; set vdd [dict get $m vdd]; set info [dict get $m info]
            set hv [f [expr {$vdd/2}]]
            append ctl "meas tran q_$U integ i(VP_$U) from=[f $T] to=[f $ted]\n"
            if {[dict get $m mode] eq "dyn"} {
                append ctl "let pck_$U = -v(ck_$U)*i(VCK_$U)\nmeas tran qck_$U integ pck_$U from=[f $T] to=[f $ted]\n"
            }
            set di [data_inputs $info]
            for {set i 1} {$i < [llength $seq]} {incr i} {
                set v [lindex $seq $i]; set v0 [lindex $seq [expr {$i-1}]]
                set fv [fval $info $v]; set f0 [fval $info $v0]
                set t0 [expr {$i*$T}]
                if {[dict get $m mode] eq "dyn"} {
                    set te0 [f [expr {$t0+$T/2}]]; set te1 [f [expr {$t0+$T}]]
                    if {$fv == [dict get $m pv]} {
                        # output stays at its precharge value: the glitch, its
                        # farthest excursion towards the other rail while evaluating
                        append ctl "meas tran g_${U}_$i [expr {$fv ? "min" : "max"}] v(y_$U) from=$te0 to=$te1\n"
                        continue
                    }
                    set cd [expr {[dict get $info static_clk] ? "rise" : "fall"}]
                    set yd [expr {$fv ? "rise" : "fall"}]
                    # (the name carries the output edge: r or f)
                    append ctl "meas tran d_${U}_[string index $yd 0]$i trig v(ck_$U) val=$hv $cd=1 td=[f [expr {$t0+$T/4}]] targ v(y_$U) val=$hv $yd=1 td=[f [expr {$t0+$T/4}]]\n"
                } else {
                    set qi [lsearch -not -exact [lmap a [split $v ""] b [split $v0 ""] {expr {$a eq $b}}] 1]
                    set q [lindex $di $qi]
                    if {$qi >= 0 && $q ne ""} {
                        # the charge the switching input's source delivers over
                        # the half period after its edge: input capacitance = |Q|/VDD
                        append ctl "meas tran c_${U}_$i integ i(VI_${q}_$U) from=[f $t0] to=[f [expr {$t0+$T/2}]]\n"
                    }
                    if {$fv == $f0} continue
                    set yd [expr {$fv ? "rise" : "fall"}]
                    append ctl "meas tran d_${U}_[string index $yd 0]$i trig v(${q}_$U) val=$hv cross=1 td=[f $t0] targ v(y_$U) val=$hv $yd=1 td=[f $t0]\n"
                }
            }
        }
        append ctl "destroy all\n"
    }
    return [list $net $ctl $meta $procs [array get geoms]]
}

proc write_worker {dir name units load iters hold} {
    set mdir [ensure_models {tt ss}]
    lassign [build_deck $units $load $iters $hold] net ctl meta procs geoms
    set models ""
    foreach p $procs { append models [::charmodels::geom_models $mdir $p [dict get $geoms $p]] }
    spit [file join $dir $name.sp] "* batik DML verification $name (char/dml.tcl): all corners, one circuit\n.include $mdir/common.spice\n.option chgtol=1e-17\n$models$net.control\nset noaskquit\n$ctl.endc\n.end\n"
    return $meta
}

# ---- results -----------------------------------------------------------------
proc parse_out {out} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^MARGIN (\S+) (\S+) (\S+) (\S+)} $line -> U ok lo hi]} { dict set r margin,$U [list $ok $lo $hi]; continue }
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set r [string tolower $k] $v }
    }
    return $r
}

# The delay figures of one delay/energy bench U from the parsed ngspice
# output O (names lower-case, as parse_out gives them): MODE_d, the worst
# (largest) delay over every measured edge; MODE_d_eval, the worst over the
# output edges a DML cell evaluates (Type-A, precharge value PV 1: falling;
# Type-B: rising), the same edge as the hd neighbour's; for dyn, the glitch:
# the largest excursion in mV from the precharge rail while the output is to
# stay there; for static and hd, the input capacitance in fF: the largest
# |charge| / VDD any input's source delivered after one of its edges.
# A figure with no measurement is NaN (shown '-').
proc ed_figures {o U mode pv vdd} {
    set all {}; set ev {}; set gl {}; set cs {}
    set e [expr {$pv ? "f" : "r"}]
    dict for {k v} $o {
        if {[regexp "^d_${U}_(\[rf\])\\d+\$" $k -> d]} {
            lappend all $v
            if {$d eq $e} { lappend ev $v }
        } elseif {[regexp "^g_${U}_\\d+\$" $k]} {
            lappend gl [expr {abs($v - $pv*$vdd)}]
        } elseif {[regexp "^c_${U}_\\d+\$" $k]} {
            lappend cs [expr {abs($v)/$vdd}]
        }
    }
    set mx {apply {{l s} {if {![llength $l]} { return NaN }; expr {[tcl::mathfunc::max {*}$l]*$s}}}}
    set r [dict create ${mode}_d [{*}$mx $all 1e12] ${mode}_d_eval [{*}$mx $ev 1e12]]
    if {$mode eq "dyn"} { dict set r dyn_glitch [{*}$mx $gl 1e3] } else { dict set r ${mode}_cin [{*}$mx $cs 1e15] }
    return $r
}

proc main {argv} {
    global DML
    set table [read_cell_table]
    set opts [dict create -cells "" -netlists "" -out [file join $::ROOT reports dml.tsv] \
        -run [file join $::ROOT build dml] -jobs [env_or JOBS [exec nproc]] -iters 10 -hold_us 100 -ed 1 -fault {}]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "unknown option $k" }
        if {$k eq "-fault"} { dict lappend opts -fault $v } else { dict set opts $k $v }
    }
    if {[dict get $opts -netlists] ne ""} { set ::NETLIST_DIR [file normalize [dict get $opts -netlists]] }
    # the run this report comes from: the command and the commit
    set ::DML_RUN "`tclsh char/dml.tcl[expr {[llength $argv] ? " [join $argv]" : ""}]` at [run_rev]"
    regsub -all "[string map {. \\.} $::ROOT]/" $::DML_RUN {} ::DML_RUN
    set cells [dict get $opts -cells]
    if {$cells eq ""} {
        foreach c [library_cells $table] {
            if {[dict get $table $c static_clk] ne "-"} { lappend cells $c }
        }
    }
    set faults [lmap x [dict get $opts -fault] {
        lassign [split $x :] fl cl; set _ "[file normalize $fl]:$cl"
    }]
    lassign [dml_load] load invcap
    set iters [dict get $opts -iters]
    # -ed 0: no delay/energy benches (the test needs margin and retention only)
    if {![dict get $opts -ed]} { set ::ED_CORNERS {} }
    set hold [expr {[dict get $opts -hold_us]*1e-6}]
    set run [file normalize [dict get $opts -run]]
    file mkdir $run
    set jobs [expr {max(1,min([dict get $opts -jobs], [llength $cells]))}]
    # split: cells round-robin by cost (xor cells are larger); faults to the last worker
    set cost {}
    foreach c $cells { dict set cost $c [device_count $c] }
    for {set j 0} {$j < $jobs} {incr j} { set wl($j) 0; set part($j) {}; set fpart($j) {} }
    foreach {c w} [lsort -decreasing -integer -stride 2 -index 1 $cost] {
        set best 0
        for {set j 1} {$j < $jobs} {incr j} { if {$wl($j) < $wl($best)} { set best $j } }
        incr wl($best) $w; lappend part($best) $c
    }
    foreach fc $faults {
        set best 0
        for {set j 1} {$j < $jobs} {incr j} { if {$wl($j) < $wl($best)} { set best $j } }
        incr wl($best) 3; lappend fpart($best) $fc
    }
    set t0 [clock milliseconds]
    set names {}
    for {set j 0} {$j < $jobs} {incr j} {
        set units($j) [make_units $part($j) $fpart($j) $table]
        # each worker in its own run folder with its own .spiceinit (one thread)
        set meta($j) [write_worker [worker_dir $run w$j] w$j $units($j) $load $iters $hold]
        job_start $run w$j/w$j "ngspice -b w$j.sp"
        lappend names w$j/w$j
    }
    jobs_wait $run $names
    set tsim [expr {([clock milliseconds]-$t0)/1000.0}]
    # collect per (unit, corner)
    set R {}
    set bad 0
    for {set j 0} {$j < $jobs} {incr j} {
        if {[job_rc $run w$j/w$j] ne "0"} { puts stderr "w$j: ngspice exit [job_rc $run w$j/w$j] (see $run/w$j/w$j.log)"; incr bad }
        set o [parse_out [slurp $run/w$j/w$j.log]]
        foreach m [dict get $meta($j) margin] {
            set U [dict get $m U]
            set key [list [dict get $m unit] [dict get $m corner]]
            set v NaN
            if {[dict exists $o margin,$U]} {
                lassign [dict get $o margin,$U] ok lo hi
                if {$ok == 1} { set v [format %.1f [expr {$hi*1e12}]] }
            }
            dict set R $key margin $v
        }
        foreach m [dict get $meta($j) ret] {
            set j2 [string tolower [dict get $m j]]; set vdd [dict get $m vdd]
            set key [list [dict get $m cell] [dict get $m corner]]
            set pre [expr {[dict get $m role] eq "nk" ? "nk_" : ""}]
            if {![dict exists $o rmin_$j2]} { dict set R $key ${pre}dev NaN; continue }
            set ext [expr {[dict get $m pv] ? [dict get $o rmin_$j2] : [dict get $o rmax_$j2]}]
            set dev [expr {abs($ext - [dict get $m pv]*$vdd)}]
            # first time the output is more than RET_TOL x VDD off its rail ('' = never)
            set fail [expr {[dict exists $o rfail_$j2] ? [dict get $o rfail_$j2] : ""}]
            if {[dict exists $o rst_$j2] && abs([dict get $o rst_$j2] - [dict get $m pv]*$vdd) > $::RET_TOL*$vdd} { set fail [expr {$::DML(td)+$::DML(tr)/2+$::DML(tpre)+100e-12}] }
            # worst over the vectors
            if {![dict exists $R $key ${pre}dev] || $dev > [dict get $R $key ${pre}dev]} {
                dict set R $key ${pre}dev $dev
                dict set R $key ${pre}ext $ext
                dict set R $key ${pre}fail $fail
                dict set R $key ${pre}vec [dict get $m vec]
            }
        }
        foreach m [dict get $meta($j) ed] {
            set U [string tolower [dict get $m U]]; set vdd [dict get $m vdd]
            set key [list [dict get $m unit] [dict get $m corner]]
            set mode [dict get $m mode]
            set e NaN
            if {[dict exists $o q_$U]} { set e [expr {-[dict get $o q_$U]*$vdd/$DML(N)*1e15}] }
            dict set R $key ${mode}_e $e
            if {$mode eq "dyn"} {
                dict set R $key clk_e [expr {[dict exists $o qck_$U] ? [dict get $o qck_$U]/$DML(N)*1e15 : "NaN"}]
            }
            set R [dict merge $R [dict create $key [dict merge [expr {[dict exists $R $key] ? [dict get $R $key] : {}}] \
                [ed_figures $o $U $mode [dict get $m pv] $vdd]]]]
        }
    }
    # ---- report
    set fmt {apply {{x {p %.1f}} {if {$x eq "" || $x eq "NaN"} {return -}; format $p $x}}}
    set hdr [list cell corner vdd load_ff precharge_margin_ps retention_held_ns retention_worst_v retention_max_dev_mv retention_ok nokeeper_worst_v nokeeper_max_dev_mv nokeeper_fail_ns dyn_delay_ps dyn_energy_fj dyn_clk_energy_fj static_delay_ps static_energy_fj hd_cell hd_delay_ps hd_energy_fj hd_delay_eval_ps dyn_glitch_mv static_cin_ff hd_cin_ff]
    set rows {}
    foreach c [concat $cells [lmap x $faults {set _ fault_[file rootname [file tail [lindex [split $x :] 0]]]}]] {
        foreach {cn s} $::DMLC {
            set key [list $c $cn]
            set vdd [lindex $s 2]
            set g [expr {[dict exists $R $key] ? [dict get $R $key] : {}}]
            set get {apply {{g k} {if {[dict exists $g $k]} {return [dict get $g $k]}; return ""}}}
            set row [list $c $cn $vdd [format %.2f [expr {$load*1e15}]] [{*}$fmt [{*}$get $g margin]]]
            if {$cn in $::RET_CORNERS && ![string match fault_* $c]} {
                set dev [{*}$get $g dev]
                set ok [expr {$dev ne "" && $dev ne "NaN" && $dev <= $::RET_TOL*$vdd ? "yes" : "no"}]
                set nf [{*}$get $g nk_fail]
                lappend row [format %.0f [expr {$hold*1e9}]] [{*}$fmt [{*}$get $g ext] %.4f] [{*}$fmt [expr {$dev eq "" ? "" : $dev*1e3}]] $ok \
                    [{*}$fmt [{*}$get $g nk_ext] %.4f] [{*}$fmt [expr {[{*}$get $g nk_dev] eq "" ? "" : [{*}$get $g nk_dev]*1e3}]] \
                    [expr {$nf eq "" ? "none" : [format %.1f [expr {($nf - ($DML(td)+$DML(tr)/2+$DML(tpre)))*1e9}]]}]
            } else { lappend row - - - - - - - }
            foreach x {dyn_d dyn_e clk_e static_d static_e} p {%.1f %.2f %.3f %.1f %.2f} { lappend row [{*}$fmt [{*}$get $g $x] $p] }
            set hd [expr {[dict exists $table $c] ? [dict get $table $c hd] : "-"}]
            lappend row $hd [{*}$fmt [{*}$get $g hd_d] %.1f] [{*}$fmt [{*}$get $g hd_e] %.2f]
            foreach x {hd_d_eval dyn_glitch static_cin hd_cin} p {%.1f %.0f %.2f %.2f} { lappend row [{*}$fmt [{*}$get $g $x] $p] }
            lappend rows [join $row \t]
        }
    }
    set seqs [join [lrange $DML(seq) 1 end] ,]
    set head "# reports/dml.tsv -- written by $::DML_RUN; netlists: [string map [list $::ROOT/ {}] $::NETLIST_DIR]
# load: [format %.3f [expr {$load*1e15}]] fF on the output = 4 x A-pin capacitance of sky130_fd_sc_hd__inv_1 ([format %.4f $invcap] pF, kit tt Liberty). Ideal PWL sources, [f [expr {$DML(tr)*1e12}]] ps 0-100 % ramps, on CLK and inputs.
# precharge_margin_ps: bisection ([expr {[dict get $opts -iters]}] halvings of \[[f [expr {$DML(tr)*1e12}]], [f [expr {$DML(Wmax)*1e12}]]\] ps; '-' = fails even at the upper bound) on the CLK precharge pulse width (50 %-50 %); before it the inputs hold a vector whose output is the evaluated (non-precharge) value, they switch to the test vector at the precharge edge; pass = for EVERY vector the output is within [format %.0f [expr {(1.0-$::SWING)*100}]] % VDD of the right rail [f [expr {$DML(Tev)*1e9}]] ns after the evaluation edge, and vectors whose right value is the precharge value also [f [expr {$DML(Ts)*1e12}]] ps after it.
# retention: precharge [f [expr {$DML(tpre)*1e9}]] ns, then the evaluation phase held retention_held_ns with each input vector that leaves the output on the precharged side (worst vector reported); worst_v = min (Type-A) / max (Type-B) of the output from 0.1 ns after the evaluation edge; ok = within [format %.0f [expr {$::RET_TOL*100}]] % VDD. nokeeper_*: the same cell with its complementary network removed (test-only copy, generated); fail_ns = time from the evaluation edge until the output is first more than [format %.0f [expr {$::RET_TOL*100}]] % VDD off its rail ('none' = never in the held time; 0.1 = already at the first sample, 0.1 ns after the edge).
# delay/energy: input sequence A B = [join $DML(seq) ,] (first = warm-up cycle), one operation per period [f [expr {$DML(T)*1e9}]] ns, N = $DML(N); dynamic: CLK precharge first half, evaluation second half (duty 50 %); the inputs behave like outputs of DML drivers of the other type: during precharge they sit at the precharge state (Type-A cell: all low, Type-B: all high; dmlxor2a_1: 01, the first vector that leaves the output at its precharge value) and switch to the cycle's vector at the evaluation edge, together with CLK; dyn_delay = worst CLK(evaluation edge, 50 %) to output 50 % over the evaluating cycles; static (CLK held at its static level) and hd: worst input 50 % to output 50 % over the switching cycles. energy = VDD/N * integral of the cell's VPWR current over the N operations (\"Dual Mode Logic - High speed and energy efficient address decoder\", Eq. 1); dyn_clk_energy = energy delivered by the CLK source per cycle (not in dyn_energy); input-source energy not included. hd_delay_eval: the hd neighbour's worst delay on the output edge the DML cell evaluates (Type-A falling, Type-B rising). dyn_glitch_mv: in dynamic mode, the largest excursion of the output from its precharge rail during the evaluation phases in which it is to stay there. static_cin_ff / hd_cin_ff: the largest |charge| a data input's source delivers in the half period after one of its edges (static mode; the hd neighbour), over VDD.
# simulation: [llength $cells] cells[expr {[llength $faults] ? " + [llength $faults] planted fault(s)" : ""}], $jobs ngspice process(es), each ONE circuit with all corners (models parsed once per process), wall [format %.1f $tsim] s"
    set outf [dict get $opts -out]
    spit $outf "$head\n[join $hdr \t]\n[join $rows \n]\n"
    puts "dml: wrote $outf ([llength $cells] cells, $jobs ngspice processes, wall [format %.1f $tsim] s)"
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "dml.tcl"} {
    exit [main $argv]
}
