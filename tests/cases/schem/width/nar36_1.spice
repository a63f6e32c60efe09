* batik__nar36_1 -- Y = !A, planted for tests/test_schematics.sh: its nFET
* is W=0.36, written nfet_01v8; the kit form names it special_nfet_01v8,
* which the kit's combined library models there: it must simulate and pass.
.subckt batik__nar36_1 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
