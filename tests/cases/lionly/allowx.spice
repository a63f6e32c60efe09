* batik__lionly_allowx -- Y = !A, allow.spice's inverter whose opt-in line
* names another word, allow-met1x (tests/test_lionly.sh wants allow_met1 0:
* the key must end at a word boundary).
* batik: allow-met1x
.subckt batik__lionly_allowx A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
