* bad: a device line with too few nodes
.subckt batik__bad_syntax A Y VGND VNB VPB VPWR
XP0 Y A VPWR sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
