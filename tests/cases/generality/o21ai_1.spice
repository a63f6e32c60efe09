* batik__o21ai_1 -- Y = !((A1 | A2) & B1)   (OR-AND-invert, generality case)
* Topology (6 devices): one static CMOS stage, the dual of a21oi.
*   pull-up:   A1-A2 series stack (VPWR -> pp1 -> Y) in parallel with B1.
*   pull-down: A1 || A2 (VGND -> nn1) in series with B1 (nn1 -> Y).
* Sizing: batik's drive-1 balance on the output stage, 2-stacks included:
* every pFET 1.00, every nFET 0.65 (hd's o21ai_1 drive). No 0.36 nFET: all
* nFETs are in the 2-deep output pull-down.
* Written in M-card form with '+' continuation lines (port list and W/L) and
* ngspice end-of-line '$' comments, to test the reader on that syntax.
.subckt batik__o21ai_1 A1 A2 B1 Y
+ VGND VNB VPB VPWR
M0 pp1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15   $ series pair, VPWR side
M1 Y A2 pp1 VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15   $ series pair, output side
M2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15   $ B1 alone
M3 nn1 A1 VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.65 L=0.15
M4 nn1 A2 VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.65 L=0.15
M5 Y B1 nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15   $ B1 next to Y
.ends
