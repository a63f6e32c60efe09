* batik__aoi21 -- Y = !((A1 & A2) | B1); an aoi never seen by the generator
.subckt batik__aoi21 A1 A2 B1 Y VGND VNB VPB VPWR
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
