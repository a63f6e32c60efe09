* batik__sp42_1 -- Y = !A, PLANTED: the narrow model's name on a 0.42 um
* finger (the kit's special_nfet_01v8 covers only fingers below 0.42):
* tests/test_schematics.sh must FAIL it (kit form and lint).
.subckt batik__sp42_1 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 W=0.42 L=0.15
.ends
