* batik__dmlnor2a_2 -- DML NOR2, Type-A unfooted
* Static mode (CLK held high): Y = !(A | B). Dynamic mode: CLK low precharges
* Y high; CLK high evaluates (Y falls through the PDN).
* Topology: static NOR2 (series pFETs A,B; parallel nFETs A,B) plus a clocked
* pFET (gate CLK) from VPWR to Y in parallel with the pull-up.
* DML sizing: the documents' method ("Dual Mode Logic - High speed and energy
* efficient address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic
* for Ultra Low Power Applications", section "DML structure and principle of
* operation") is a principle, not a width table: the complementary network
* (the one not evaluating in dynamic mode) and the precharge device minimum,
* the evaluating network sized for speed, in the process at hand.
* Here the series pFETs (complementary) and the CLK pFET (precharge) are at
* the pFET minimum 0.42, and the evaluating nFETs take W = 0.65 um,
* the point the SKY130 sizing study chose for this cell (make dml-sizing,
* reports/dml_sizing.tsv: each evaluating width built, extracted with R and C
* and simulated beside hd nor2_2; chosen: within the width goal, hd + 2
* sites, the narrowest width that evaluates within 0.5x the hd cell's worst
* arc, else the fastest):
* the narrowest width that evaluates within 0.5x hd nor2_2's worst arc (one
* finger, 4 sites). The static mode misses 1.5x at every width (the minimum
* series pFETs).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlnor2a_2 A B CLK Y VGND VNB VPB VPWR
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP1 Y B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
