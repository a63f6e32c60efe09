* batik__xnor2_2 -- Y = !(A ^ B)
* Topology (10 devices): NAND2 then OAI21.
*   nab = !(A & B)            (parallel pFETs A,B; series nFETs A,B)
*   Y   = !((A | B) & nab)    (pull-down: (A || B) to inner node ns, then
*                              nab nFET from ns to Y -- ns is the inner series
*                              stack node; pull-up: A-B series stack || nab)
*   (A+B)!(AB) = A^B, so Y is the fully restoring XNOR.
* Sizing: output OAI21 at drive 2: pFETs 2.00, nFETs 1.30 (2-stacks, hd-style
* drive-2 P/N); inner NAND2 small: P 0.64 / N 0.55 (it drives only two gates).
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
.subckt batik__xnor2_2 A B Y VGND VNB VPB VPWR
* NAND2: nab = !(A&B)
XP0 nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP1 nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN0 nab A nn1 VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XN1 nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
* OAI21: Y = !((A|B) & nab)
XP2 Y A pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XP3 pp1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XP4 Y nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XN2 ns A VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
XN3 ns B VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
XN4 Y nab ns VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
.ends
