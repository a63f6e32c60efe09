* batik__eq2_1 -- X = (A0 == B0) & (A1 == B1)   (2-bit equality)
* Topology (24 devices): two restoring XOR2 stages (NOR2 + AOI21) give the
* bit mismatches d0 = A0 ^ B0, d1 = A1 ^ B1; a NOR2 gives X = !(d0 | d1).
* Sizing: output NOR2 at hd-style drive 1 (series pFETs 1.00, parallel nFETs
* 0.65); the XOR2 stages drive one NOR2 input pair each, so their AOI21s are
* P 0.64 / N 0.42 and their NOR2s P 0.64 / N 0.42.
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__eq2_1 A0 A1 B0 B1 X VGND VNB VPB VPWR
* s0: d0 = A0^B0
Xs0P0 s0pn1 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs0P1 s0nab B0 s0pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs0N0 s0nab A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs0N1 s0nab B0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs0P2 s0pn2 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs0P3 s0pn2 B0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs0P4 d0 s0nab s0pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs0N2 d0 A0 s0nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs0N3 s0nn1 B0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs0N4 d0 s0nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* s1: d1 = A1^B1
Xs1P0 s1pn1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P1 s1nab B1 s1pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1N0 s1nab A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N1 s1nab B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1P2 s1pn2 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P3 s1pn2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1P4 d1 s1nab s1pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
Xs1N2 d1 A1 s1nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N3 s1nn1 B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xs1N4 d1 s1nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output NOR2: X = !(d0|d1)
XP0 pq d0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 X d1 pq VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 X d0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 X d1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
