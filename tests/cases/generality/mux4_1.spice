* batik__mux4_1 -- X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
*   (static CMOS 4-to-1 mux, generality case: more than 24 devices)
* Topology (28 devices, no pass gates):
*   s0n = !S0, s1n = !S1                       (select inverters)
*   y0  = !((A0 & s0n) | (A1 & S0))            (AOI22: !(S0 ? A1 : A0))
*   y1  = !((A2 & s0n) | (A3 & S0))            (AOI22: !(S0 ? A3 : A2))
*   X   = !((y0 | S1) & (y1 | s1n))            (OAI22: S1 ? !y1 : !y0)
* Sizing: the OAI22 drives the output at batik's drive-1 strength for a
* two-high stack (P 1.00 / N 0.65 per device); the AOI22s drive two OAI22
* gates each (two-high stacks of P 0.64 and of N 0.42); the select inverters
* drive four to six gates each (P 0.64 / N 0.42). No routing line: li1 alone
* if it can, met1 inside the cell only where li1 cannot.
.subckt batik__mux4_1 A0 A1 A2 A3 S0 S1 X VGND VNB VPB VPWR
* select inverters
XP0 s0n S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN0 s0n S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 s1n S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN1 s1n S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* y0 = !((A0 & s0n) | (A1 & S0))
XP2 p0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP3 p0 s0n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP4 y0 A1 p0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP5 y0 S0 p0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN2 y0 A0 n0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 n0 s0n VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 y0 A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN5 n1 S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* y1 = !((A2 & s0n) | (A3 & S0))
XP6 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP7 p1 s0n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP8 y1 A3 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP9 y1 S0 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN6 y1 A2 n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN7 n2 s0n VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN8 y1 A3 n3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN9 n3 S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* X = !((y0 | S1) & (y1 | s1n))
XP10 p2 y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP11 X S1 p2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP12 p3 y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP13 X s1n p3 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN10 X y0 n4 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN11 X S1 n4 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN12 n4 y1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN13 n4 s1n VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
