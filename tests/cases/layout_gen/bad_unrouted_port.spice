* bad: port Z reaches no device, so net Z cannot be routed to anything
.subckt batik__bad_unrouted_port A Y Z VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
