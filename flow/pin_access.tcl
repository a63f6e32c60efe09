# flow/pin_access.tcl -- OpenROAD's detailed-router pin access on every batik
# cell, without a whole flow: one row holding each cell once (with hd taps),
# then `pin_access`. A pin with no access point fails the block's routing
# (DRT-0073), so this is a quick pre-check of the LEF.
#   BATIK_LEF=batik.lef openroad -exit flow/pin_access.tcl
# Prints "PINACCESS ok N cells", or the router's DRT-0073 lines ("No access
# point for uN/PIN (CELL)", each cell placed upright and mirrored) and
# "PINACCESS FAIL ..." with exit 1.
set P $::env(FLOW_HOME)/platforms/sky130hd
read_lef $P/lef/sky130_fd_sc_hd.tlef
read_lef $P/lef/sky130_fd_sc_hd_merged.lef
foreach f $::env(BATIK_LEF) { read_lef $f }
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip pinacc]
$block setDefUnits 1000
set masters {}
foreach lib [$db getLibs] {
    foreach m [$lib getMasters] { if {[string match batik__* [$m getName]]} { lappend masters $m } }
}
set tap [$db findMaster sky130_fd_sc_hd__tapvpwrvgnd_1]
set x 1380; set y 2720; set i 0; set rowi 0
set W 0
foreach m $masters {
    foreach orient {R0 MX} {
        set yy [expr {$orient eq "R0" ? $y : $y + 2720}]
        set t [odb::dbInst_create $block $tap tap[incr i]]
        $t setLocation $x $yy; $t setOrient $orient; $t setPlacementStatus FIRM
    }
    incr x [$tap getWidth]
    foreach orient {R0 MX} {
        set yy [expr {$orient eq "R0" ? $y : $y + 2720}]
        set c [odb::dbInst_create $block $m u[incr i]]
        $c setLocation $x $yy; $c setOrient $orient; $c setPlacementStatus PLACED
        # one net per signal pin so the router wants every pin
        foreach mt [$m getMTerms] {
            if {[$mt getSigType] ne "SIGNAL"} continue
            set n [odb::dbNet_create $block n$i.[$mt getName]]
            odb::dbITerm_connect [$c findITerm [$mt getName]] $n
        }
    }
    incr x [$m getWidth]
}
set W [expr {$x + 1380}]
$block setDieArea [odb::new_Rect 0 0 $W [expr {$y + 2*2720 + 2720}]]
set site [lindex [[lindex [$db getLibs] 0] getSites] 0]
foreach r {0 1} {
    odb::dbRow_create $block row$r $site 1380 [expr {$y + $r*2720}] [expr {$r ? "MX" : "R0"}] HORIZONTAL [expr {($W-2760)/460}] 460
}
source $P/make_tracks.tcl
set_routing_layers -signal met1-met5
if {[catch {pin_access} err]} {
    puts "PINACCESS FAIL $err"
    exit 1
}
puts "PINACCESS ok [llength $masters] cells"
