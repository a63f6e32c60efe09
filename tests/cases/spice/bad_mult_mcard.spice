* bad_mult_mcard.spice -- mult on an M card: no parameter of ngspice's MOSFET
.subckt batik__t A VGND VNB VPB VPWR Y
M1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
M2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 mult=3
.ends
