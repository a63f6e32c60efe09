* tests/cases/order/inv.spice -- inverter: 0 breaks
.subckt batik__inv A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
