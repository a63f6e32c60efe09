* batik__a21oi_1 -- Y = !((A1 & A2) | B1)   (AND-OR-invert, generality case)
* Topology (6 devices): one static CMOS stage.
*   pull-down: A1-A2 series stack (Y -> nn1 -> VGND) in parallel with B1.
*   pull-up:   A1 || A2 (VPWR -> pn1) in series with B1 (pn1 -> Y).
* Sizing: batik's drive-1 balance on the output stage, 2-stacks included:
* every pFET 1.00, every nFET 0.65 (as hd's a21oi_1 drives). No 0.36 nFET:
* every nFET here is in the output stage; narrowing one would slow the fall
* of Y through the A1-A2 stack or through B1.
.subckt batik__a21oi_1 A1 A2 B1 Y VGND VNB VPB VPWR
XP0 pn1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 pn1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP2 Y B1 pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A1 nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
