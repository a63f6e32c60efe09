* batik__inv -- Y = !A. Schematic of the hand-painted test inverter
* (tests/cases/layout/paint_inv.tcl), the check harness's known-good input.
* Written by hand, not extracted. P 1.00 / N 0.65, L = 0.15.
.subckt batik__inv A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
