* batik__dmlnor3af_1 -- DML NOR3, Type-A footed (generality case)
* Static mode (CLK held high): Y = !(A | B | C). Dynamic mode: CLK low
* precharges Y high (and opens the footer); CLK high evaluates (Y falls
* through the PDN).
* Topology (8 devices): series pFET stack A-B-C from VPWR to Y; a clocked
* pFET (gate CLK) from VPWR to Y across the pull-up; three parallel nFETs
* A, B, C from Y to fn; footer nFET (gate CLK) fn -> VGND.
* DML sizing, as batik's dmlnor2af: the evaluating network (PDN) takes the
* static drive-1 N 0.65 scaled by the footed ratio 1.67 -> 1.10, the footer
* the same width as the network it is in series with. The complementary
* network (series pFETs) and the precharge pFET are minimum, 0.42 (the pFET
* minimum). No 0.36 nFET: every nFET of a Type-A cell is in the evaluating
* path.
* batik: allow-met1 -- met1 wires inside this cell are allowed (as in
* batik's dmlnor2af_1). Built on li1 alone first, every layout attempt
* failed: "cell dmlnor3af_1: cannot route net FN on li1 alone" (126
* attempts, 9 sites up).
.subckt batik__dmlnor3af_1 A B C CLK Y VGND VNB VPB VPWR
XP0 pp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP1 pp2 B pp1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 Y C pp2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A fn VNB sky130_fd_pr__nfet_01v8 W=1.10 L=0.15
XN1 Y B fn VNB sky130_fd_pr__nfet_01v8 W=1.10 L=0.15
XN2 Y C fn VNB sky130_fd_pr__nfet_01v8 W=1.10 L=0.15
XNF fn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=1.10 L=0.15
.ends
