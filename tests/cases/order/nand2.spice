* tests/cases/order/nand2.spice -- planted pair with nand2_cut: 0 breaks
.subckt batik__nand2 A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
