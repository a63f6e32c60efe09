* batik__xnor3_1 -- X = !(A ^ B ^ C)
* Topology (20 devices): two restoring 2-input stages in cascade.
*   stage s1 (XOR2  = NOR2 + AOI21):  t = A ^ B
*   stage s2 (XNOR2 = NAND2 + OAI21): X = !(t ^ C) = !(A ^ B ^ C)
* Every output is a static CMOS gate output (no pass devices).
* Sizing: output OAI21 at hd-style drive 1 (P 1.00 / N 0.65 in 2-stacks);
* the inner stage s1 drives only four gates, so its AOI21 is P 0.64 / N 0.42,
* its NOR2 P 0.64 / N 0.42 and the output NAND2 P 0.42 / N 0.42.
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__xnor3_1 A B C X VGND VNB VPB VPWR
* s1: t = A^B
Xs1P0 s1pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P1 s1nab B s1pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1N0 s1nab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N1 s1nab B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1P2 s1pn2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P3 s1pn2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P4 t s1nab s1pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1N2 t A s1nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N3 s1nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N4 t s1nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* s2: X = !(t^C)
Xs2P0 s2nab t VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs2P1 s2nab C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs2N0 s2nab t s2nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2N1 s2nn1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2P2 X t s2pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs2P3 s2pp1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs2P4 X s2nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs2N2 s2ns t VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xs2N3 s2ns C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xs2N4 X s2nab s2ns VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
