* batik__nor4_1 -- Y = !(A | B | C | D)   (generality case)
* Topology (8 devices): one static CMOS stage: a four-deep series pFET
* stack VPWR -> pp1 -> pp2 -> pp3 -> Y (A at VPWR, D next to Y), four
* parallel nFETs from Y to VGND.
* Sizing: pFETs 1.00, nFETs 0.65, the drive hd's nor4_1 gives (one finger
* each, no folding). No 0.36 nFET: each nFET alone must pull Y down.
* Written in M-card form with '+' continuation lines (the .subckt port list
* and each device's W/L), to test the reader on that syntax.
.subckt batik__nor4_1 A B C D
+ Y VGND VNB VPB VPWR
M0 pp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15
M1 pp2 B pp1 VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15
M2 pp3 C pp2 VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15
M3 Y D pp3 VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15
M4 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
M5 Y B VGND VNB
+ sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
M6 Y C VGND VNB
+ sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
M7 Y D VGND VNB
+ sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
