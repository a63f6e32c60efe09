* batik__xor4_1 -- X = A ^ B ^ C ^ D (4-input parity)
* Topology (30 devices): a chain of three restoring 2-input stages.
*   s1 (XNOR2 = NAND2 + OAI21): t1 = !(A ^ B)
*   s2 (XNOR2 = NAND2 + OAI21): t2 = !(t1 ^ C) = A ^ B ^ C
*   s3 (XOR2  = NOR2 + AOI21):  X  = t2 ^ D   = A ^ B ^ C ^ D
* A chain, not a tree: each stage shares only one net with the next, so the
* cell routes as three xor2-sized islands on one diffusion row.
* Every output is a static CMOS gate output (no pass devices).
* Sizing: output AOI21 at hd-style drive 1 (P 1.00 / N 0.65 in 2-stacks);
* inner OAI21s P 0.64 / N 0.42 (each drives four gates), inner NAND2s and
* the output-stage NOR2 P 0.42-0.64 / N 0.42.
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__xor4_1 A B C D X VGND VNB VPB VPWR
* s1: t1 = !(A^B)
Xs1P0 s1nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs1P1 s1nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs1N0 s1nab A s1nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N1 s1nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1P2 t1 A s1pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P3 s1pp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P4 t1 s1nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1N2 s1ns A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N3 s1ns B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N4 t1 s1nab s1ns VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* s2: t2 = !(t1^C)
Xs2P0 s2nab t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs2P1 s2nab C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xs2N0 s2nab t1 s2nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2N1 s2nn1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2P2 t2 t1 s2pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs2P3 s2pp1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs2P4 t2 s2nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs2N2 s2ns t1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2N3 s2ns C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs2N4 t2 s2nab s2ns VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* s3: X = t2^D
Xs3P0 s3pn1 t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs3P1 s3nab D s3pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs3N0 s3nab t2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs3N1 s3nab D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs3P2 s3pn2 t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs3P3 s3pn2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs3P4 X s3nab s3pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
Xs3N2 X t2 s3nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xs3N3 s3nn1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xs3N4 X s3nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
