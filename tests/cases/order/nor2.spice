* tests/cases/order/nor2.spice -- 0 breaks
.subckt batik__nor2 A B VGND VNB VPB VPWR Y
XMPA N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B N1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
