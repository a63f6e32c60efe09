* tests/cases/char/stale_1.spice -- a netlist that is not a library cell (as a
* reused build/netlists holds after a cell left cells/): char must ignore it.
.subckt batik__stale_1 A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
