* batik__lionly_noallow -- Y = !A, allow.spice's inverter without the
* opt-in line (tests/test_lionly.sh wants allow_met1 0).
.subckt batik__lionly_noallow A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
