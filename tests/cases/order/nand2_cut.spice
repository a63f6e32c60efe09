* tests/cases/order/nand2_cut.spice -- copy of nand2 with MNB's drain moved off N1 (stack node cut): 1 break
.subckt batik__nand2_cut A B VGND VNB VPB VPWR Y
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
