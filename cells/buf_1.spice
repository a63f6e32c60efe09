* batik__buf_1 -- X = A
* Topology: two cascaded static CMOS inverters, A -> net1 -> X (4 devices).
* Sizing: output stage is the hd drive-1 balance P 1.00 / N 0.65; the input
* stage is small (N at the 0.42 floor, P 0.64 for the same ~1.5 P/N ratio),
* giving a stage ratio of ~1.6 toward the output. nFET W >= 0.42: the kit's
* combined ngspice library has no nfet_01v8 model below 0.42 at L = 0.15.
.subckt batik__buf_1 A X VGND VNB VPB VPWR
XP0 net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN0 net1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 X net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN1 X net1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
