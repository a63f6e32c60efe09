# tests/cases/layout/paint_inv.tcl -- a hand-painted inverter, the check
# harness's known-good input (not produced by the generator).
# Run inside: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# Env: BATIK_OUT = output directory (default: current directory).
# Writes BATIK_OUT/inv.mag (cell "inv"; schematic tests/cases/layout/inv.spice).
# Coordinates in um; edge numbers from batik/template.tcl.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. batik template.tcl]
set out [expr {[info exists ::env(BATIK_OUT)] ? $::env(BATIK_OUT) : [pwd]}]
file mkdir $out
cd $out

set W [expr {3 * [batik::t site]}]     ;# 1.38
set H [batik::t height]                ;# 2.72

file delete -force inv.mag
load inv
snap internal
proc p {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# --- devices: nfet W=0.65, pfethvt W=1.00, L=0.15 at x 0.60..0.75
p ndiff   0.315 0.235 1.035 0.885
p nfet    0.60  0.235 0.75  0.885
p pdiff   0.315 1.485 1.035 2.485
p pfethvt 0.60  1.485 0.75  2.485
foreach y {0.305 0.645} { p ndiffc 0.375 $y 0.545 [expr {$y+0.17}] }   ;# source n
p ndiffc 0.805 0.645 0.975 0.815                                      ;# drain n
foreach y {1.565 1.905 2.245} { p pdiffc 0.375 $y 0.545 [expr {$y+0.17}] } ;# source p
foreach y {1.565 1.905} { p pdiffc 0.805 $y 0.975 [expr {$y+0.17}] }       ;# drain p
# --- gate poly, contact pad between the rows (pcon 0.19 from ndiff, 0.24 from pdiff)
p poly    0.60  0.105 0.75  0.235
p poly    0.60  0.885 0.75  1.485
p poly    0.60  2.485 0.75  2.615
p poly    0.27  1.025 0.75  1.295
p polycont 0.35 1.075 0.52  1.245
# --- li1 (li encloses each contact by 0.08 on both ends in one direction)
p li 0.0   -0.085 $W 0.085          ;# VGND li rail
p li 0.0   2.635  $W 2.805          ;# VPWR li rail
p li 0.375 0.0    0.545 0.895       ;# source n -> VGND
p li 0.375 1.485  0.545 2.72        ;# source p -> VPWR
p li 0.805 0.565  0.975 2.155       ;# Y column
p li 0.805 1.075  1.235 1.245       ;# Y stub onto track x=1.15
p li 0.145 1.075  0.60  1.245       ;# A pad over track x=0.23
# --- met1 rails and mcons
p metal1 0.0 -0.24 $W 0.24
p metal1 0.0 2.48  $W 2.96
foreach xc {0.23 0.69 1.15} {
    p mcon [expr {$xc-0.085}] -0.085 [expr {$xc+0.085}] 0.085
    p mcon [expr {$xc-0.085}] 2.635  [expr {$xc+0.085}] 2.805
}
# --- nwell (template edges)
set xe [batik::t edges nwell_xext]
p nwell [expr {-$xe}] [batik::t edges nwell_y0] [expr {$W+$xe}] [batik::t edges nwell_y1]
# --- pwell (label-only in GDS; gives the nfet body a node for VNB)
p pwell 0.145 -0.085 1.235 1.015
# --- implants, hvtp and areaid.standardc as mask hints (internal units 0.005 um)
# `property dimension KEY x0um y0um x1um y1um` (separate words, um suffix)
# is the form that sticks; a single quoted string is silently dropped.
proc hint {key y0 y1} {
    property dimension MASKHINTS_$key 0um ${y0}um ${::W}um ${y1}um
}
hint NSDM    [batik::t edges nsdm_y0] [batik::t edges nsdm_y1]
hint PSDM    [batik::t edges psdm_y0] [batik::t edges psdm_y1]
hint HVTP    [batik::t edges hvtp_y0] [batik::t edges hvtp_y1]
hint NPC     [batik::t edges npc_y0] [batik::t edges npc_y1]  ;# full band, so it abuts like a library cell
hint STDCELL 0 $H
property FIXED_BBOX "0um 0um ${W}um ${H}um"
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
# --- pins
proc pin {name layer x0 y0 x1 y1 n class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port $name make $n
    port $name class $class
    port $name use $use
}
pin A    li     0.145 1.075 0.315 1.245 1 input  signal
pin Y    li     1.065 1.075 1.235 1.245 2 output signal
pin VGND metal1 0.0  -0.24  $W    0.24  3 inout  ground
pin VNB  pwell  0.145 -0.085 0.315 0.085 4 inout ground
pin VPB  nwell  0.145 2.635 0.315 2.805 5 inout  power
pin VPWR metal1 0.0   2.48  $W    2.96  6 inout  power
select top cell
save inv.mag
puts "paint_inv: wrote [file join $out inv.mag]"
quit -noprompt
