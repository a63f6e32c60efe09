* tests/cases/order/aoi21.spice -- Y = !(A1&A2 | B1): 0 breaks
.subckt batik__aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
XMPA1 M A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2 VPWR A2 M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 Y B1 M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
