* tests/cases/order/inv_2.spice -- inverter drawn as two parallel devices per row: 0 breaks
.subckt batik__inv_2 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
