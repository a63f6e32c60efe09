* batik__w30_1 -- Y = !A, PLANTED: nFET W=0.30, which no model of the
* kit's combined library covers (special_nfet_01v8 starts at 0.36):
* tests/test_schematics.sh must FAIL it before ngspice (and its lint).
.subckt batik__w30_1 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.30 L=0.15
.ends
