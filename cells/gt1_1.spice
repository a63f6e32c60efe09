* batik__gt1_1 -- X = A & !B   (1-bit magnitude slice: A > B)
* Topology (6 devices): inverter on A (an = !A), then NOR2 X = !(an | B).
* Asymmetric: A goes through the inverter, B drives the NOR2 directly.
* Sizing: output NOR2 at hd-style drive 1 (series pFETs 1.00, parallel nFETs
* 0.65); the input inverter drives two gates and is small (P 0.42 / N 0.42).
* Stack order as the kit's nor2b: the pFET of the late (inverted) input an
* next to the output, B's at VPWR.
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
.subckt batik__gt1_1 A B X VGND VNB VPB VPWR
XP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 an A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 pq B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP2 X an pq VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN1 X an VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 X B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
