* batik__inv_4 -- Y = !A, drive 4: P 4.0 / N 2.6 fold into fingers
.subckt batik__inv_4 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=4.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.60 L=0.15
.ends
