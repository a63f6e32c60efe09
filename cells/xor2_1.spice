* batik__xor2_1 -- X = A ^ B
* Topology (10 devices): NOR2 then AOI21.
*   nab = !(A | B)            (series pFETs A,B; parallel nFETs A,B)
*   X   = !((A & B) | nab)    (pull-down: B-A series stack || nab;
*                              pull-up: (A || B) in series with nab)
*   A^B = !(AB + !(A+B)), so X is fully restoring static CMOS.
* Sizing: as the kit sizes its drive-1 XOR: every pFET 1.00, every nFET 0.65
* (hd drive-1 P/N, ~1.5x for balanced rise and fall), the NOR2 included.
.subckt batik__xor2_1 A B X VGND VNB VPB VPWR
* NOR2: nab = !(A|B)
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 nab B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 nab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nab B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* AOI21: X = !(A&B | nab)
XP2 pn2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP3 pn2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP4 X nab pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN2 X B nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 nn1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN4 X nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
