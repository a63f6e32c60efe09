# tests/test_spice.tcl -- batik::spice::read on tests/cases/spice/*.spice.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::ROOT batik spice.tcl]

set dir [file join $::ROOT tests cases spice]
set P [batik::t rows p model]
set N [batik::t rows n model]

proc dev {name type model d g s b w nf m line} {
    dict create name $name type $type model $model d $d g $g s $s b $b \
        w $w l [batik::t device l] nf $nf m $m line $line
}

# ---------------------------------------------------------------- good files
set f [file join $dir good_inv.spice]
check good_inv [list batik::spice::read $f] [dict create name batik__inv_1 cell inv_1 \
    file [file normalize $f] ports {A VGND VNB VPB VPWR Y} devices [list \
    [dev M1 p $P Y A VPWR VPB 1 1 1 3] \
    [dev M2 n $N Y A VGND VNB 0.65 1 1 4]] allow_met1 0]

set f [file join $dir good_cont.spice]
check good_cont [list batik::spice::read $f] [dict create name batik__nand2_1 cell nand2_1 \
    file [file normalize $f] ports {A B VGND VNB VPB VPWR Y} devices [list \
    [dev XM1 p $P Y A VPWR VPB 1 1 1 7] \
    [dev xm2 p $P Y B VPWR VPB 1 1 1 12] \
    [dev XM3 n $N Y A NET1 VNB 0.65 1 1 13] \
    [dev XM4 n $N NET1 B VGND VNB 0.65 1 1 16]] allow_met1 0]

set f [file join $dir good_nfm.spice]
check good_nfm [list batik::spice::read $f] [dict create name xortg cell xortg \
    file [file normalize $f] ports {a b vgnd vnb vpb vpwr x} devices [list \
    [dev mp1 p $P AB a vpwr vpb 2 2 1 4] \
    [dev mn1 n $N AB a vgnd vnb 0.72 2 2 5] \
    [dev mp2 p $P BB b vpwr vpb 0.42 1 3 6] \
    [dev mn2 n $N BB b vgnd vnb 0.36 1 1 7] \
    [dev mp3 p $P x BB AB vpb 0.42 1 1 8] \
    [dev mn3 n $N x b AB vnb 0.36 1 1 9]] allow_met1 0]

check good_errorcode {
    catch {batik::spice::read [file join $dir bad_model.spice]} msg opts
    dict get $opts -errorcode
} {BATIK INPUT}

set nl [batik::spice::read [file join $dir good_inv.spice]]
check summary_lines {llength [batik::spice::summary $nl]} 2
check summary_text {lindex [batik::spice::summary $nl] 0} \
    "M1     p d=Y g=A s=VPWR b=VPB w=1 l=0.15 nf=1 m=1  ($P, line 3)"

# ---------------------------------------------------------------- bad files
# name -> {line cause-pattern}
set badcases {}
foreach {name line cause} {
    bad_model          4 {M2: unknown model 'sky130_fd_pr__nfet_01v8_lvt'*}
    bad_l              4 {M2: L=0.18 not supported*}
    bad_wmin           4 {M2: W=0.3 below the minimum 0.36 for a nFET}
    bad_wmin_finger    3 {M1: W=0.8 with nf=2 gives 0.4 per finger, below the minimum 0.42}
    bad_noends         2 {missing .ends for .subckt batik__t}
    bad_nosubckt       2 {element 'M1' outside .subckt*}
    bad_nosubckt2      2 {no .subckt found}
    bad_gate_undriven  5 {M3: gate net 'FLOATY' is driven by nothing*}
    bad_supply         5 {M3: on no supply path*VGND*}
    bad_supply_p       5 {M3: on no supply path*VPWR*}
    bad_dup            5 {duplicate device name 'm1' (first on line 3)}
    bad_ports          2 {.subckt batik__t: port list lacks power pin(s) VNB*}
    bad_bulk_p         3 {M1: bulk of a pFET must be VPB, not 'VNB'}
    bad_bulk_n         4 {M2: bulk of a nFET must be VNB, not 'VGND'}
    bad_element        5 {unsupported element 'R1'*}
    bad_few_nodes      4 {M2: too few nodes*}
    bad_number         4 {M2 W: bad number '0.6x5'*}
    bad_expr           4 {M2 W: expression '{2*0.42}' not supported*}
    bad_mult_both      4 {XM2: m=2 and mult=3 disagree*}
    bad_mult_mcard     4 {M2: mult= is no parameter of ngspice's MOSFET*}
    bad_nf             4 {M2 nf: bad number '0'*}
    bad_missing_w      4 {M2: missing W=}
    bad_second_subckt  6 {second .subckt*}
    bad_outside        6 {element 'X1' outside .subckt*}
    bad_ends_name      5 {.ends batik__other does not close .subckt batik__t}
    bad_dot_inside     4 {unsupported command '.param' inside .subckt batik__t}
    bad_orphan_plus    2 {continuation line '+' with no line to continue}
} {
    dict set badcases $name [list $line $cause]
    set f [file join $dir $name.spice]
    check_error $name [list batik::spice::read $f] "$f:$line: $cause"
}

# every bad file in the directory is covered above
set listed {}
foreach f [glob -directory $dir bad_*.spice] { lappend listed [file rootname [file tail $f]] }
check bad_all_tested {lsort $listed} [lsort [dict keys $badcases]]

check_error missing_file {batik::spice::read /nonexistent/x.spice} {/nonexistent/x.spice:0: cannot read file*}

# A transmission gate driven from a signal port is on a supply path.
check good_pass_gate {llength [dict get [batik::spice::read [file join $dir good_pass.spice]] devices]} 4
