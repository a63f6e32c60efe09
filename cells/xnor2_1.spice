* batik__xnor2_1 -- Y = !(A ^ B)
* Topology (10 devices): NAND2 then OAI21.
*   nab = !(A & B)            (parallel pFETs A,B; series nFETs B,A)
*   Y   = !((A | B) & nab)    (pull-down: (A || B) to inner node ns, then
*                              nab nFET from ns to Y -- ns is the inner series
*                              stack node; pull-up: B-A series stack || nab)
*   (A+B)!(AB) = A^B, so Y is the fully restoring XNOR.
* Sizing: as the kit sizes its drive-1 XNOR: every pFET 1.00, every nFET 0.65
* (hd drive-1 P/N, ~1.5x for balanced rise and fall), the NAND2 included.
.subckt batik__xnor2_1 A B Y VGND VNB VPB VPWR
* NAND2: nab = !(A&B)
XP0 nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 nab B nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nn1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* OAI21: Y = !((A|B) & nab)
XP2 Y B pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP3 pp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP4 Y nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN2 ns A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 ns B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN4 Y nab ns VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
