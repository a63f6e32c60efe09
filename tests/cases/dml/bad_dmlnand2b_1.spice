* bad_dmlnand2b_1 -- PLANTED FAULT for tests/test_dml.sh (issue 6): a copy of
* cells/dmlnand2b_1.spice with the nets of pins CLK and A swapped on every
* device gate (the header keeps the good pin order). The DML margin/function
* test must fail it: it is expected to find no precharge width that works.
.subckt batik__dmlnand2b_1 A B CLK Y VGND VNB VPB VPWR
XP0 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y CLK nn1 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN1 nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XNC Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
