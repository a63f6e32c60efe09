* batik__nand3_1 -- Y = !(A & B & C)   (generality case)
* Topology (6 devices): one static CMOS stage: three parallel pFETs from
* VPWR to Y, a three-deep series nFET stack Y -> nn1 -> nn2 -> VGND
* (A next to Y, C at VGND).
* Sizing: batik's drive-1 balance, pFETs 1.00, nFETs 0.65 (hd's nand3_1
* drive). No 0.36 nFET: the three-deep stack is the slow edge of a NAND3;
* narrowing it would slow the fall further.
.subckt batik__nand3_1 A B C Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nn1 B nn2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 nn2 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
