* batik__xor2_2 -- X = A ^ B
* Topology (10 devices): NOR2 then AOI21.
*   nab = !(A | B)            (series pFETs A,B; parallel nFETs A,B)
*   X   = !((A & B) | nab)    (pull-down: A-B series stack || nab;
*                              pull-up: (A || B) in series with nab)
*   A^B = !(AB + !(A+B)), so X is fully restoring static CMOS.
* Sizing: output AOI21 at drive 2: pFETs 2.00, nFETs 1.30 (2-stacks, hd-style
* drive-2 P/N); inner NOR2 small: P 0.84 / N 0.55 (it drives only two gates).
* nFET W >= 0.42: the kit's combined ngspice library has no nfet_01v8 model
* below 0.42 at L = 0.15.
.subckt batik__xor2_2 A B X VGND VNB VPB VPWR
* NOR2: nab = !(A|B)
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XP1 nab B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XN0 nab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XN1 nab B VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
* AOI21: X = !(A&B | nab)
XP2 pn2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XP3 pn2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XP4 X nab pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=2.00 L=0.15
XN2 X A nn1 VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
XN3 nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
XN4 X nab VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
.ends
