* batik__mux4tg_1 -- X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)
*   (transmission-gate 4-to-1 mux, generality case: more than 24 devices)
* Topology (26 devices):
*   ain = !Ai, i = 0..3                (input inverters: no pin drives a
*                                       pass device)
*   s0n = !S0, s1n = !S1               (select inverters)
*   m0  = S0 ? a1n : a0n               (first level: four transmission gates,
*   m1  = S0 ? a3n : a2n                nFET gate S0 or s0n, pFET the other)
*   m   = S1 ? m1 : m0                 (second level: two transmission gates)
*   X   = !m                           (output inverter)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65);
* every transmission gate P 0.42 / N 0.42; the input and select inverters
* drive a pass device or four gates and are minimum (P 0.42 / N 0.36). No
* routing line: li1 alone if it can, met1 inside the cell only where li1
* cannot.
.subckt batik__mux4tg_1 A0 A1 A2 A3 S0 S1 X VGND VNB VPB VPWR
* input inverters
XP0 a0n A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 a0n A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP1 a1n A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 a1n A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP2 a2n A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 a2n A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP3 a3n A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN3 a3n A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* select inverters
XP4 s0n S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN4 s0n S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP5 s1n S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN5 s1n S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* first level
XP6 m0 S0 a0n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN6 m0 s0n a0n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP7 m0 s0n a1n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN7 m0 S0 a1n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP8 m1 S0 a2n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN8 m1 s0n a2n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP9 m1 s0n a3n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN9 m1 S0 a3n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* second level
XP10 m S1 m0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN10 m s1n m0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP11 m s1n m1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN11 m S1 m1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
XP12 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN12 X m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
