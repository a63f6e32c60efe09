* batik__lionly_allow -- Y = !A, an inverter that opts in to met1 (issue 17
* test input: tests/test_lionly.sh reads it with batik::spice::read and wants
* allow_met1 1; noallow.spice is the same inverter without the line: 0;
* allowx.spice has "allow-met1x", which is another word: 0).
* batik: allow-met1 -- why: a parser test, met1 is not needed here
.subckt batik__lionly_allow A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
