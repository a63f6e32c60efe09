* batik__nand2 -- Y = !(A & B); layout generator test case (not in cells/)
.subckt batik__nand2 A B Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
