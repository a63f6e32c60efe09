* batik__dmlxor2a_1 -- DML XOR2, Type-A footed: series nFET footer (gate CLK) PDN -> fn -> VGND
* Static mode (CLK held high): X = A ^ B. Dynamic mode: CLK low precharges X
* high; CLK high evaluates (X falls through the PDN when A == B).
* Topology (12 devices), the NOR2-then-AOI21 form of sky130_fd_sc_hd__xor2_1
* (no input inverters: A^B = !(AB + !(A+B))):
*   NOR2:  nab = !(A | B)        (series pFETs A,B; parallel nFETs A,B)
*   PUN:   pFETs (A || B) in series with pFET nab      -> X high iff A != B
*   PDN:   nFETs (B, A) in series || nFET nab          -> X low  iff A == B
* plus a clocked pFET (gate CLK) VPWR -> X in parallel with the PUN, and a
* series nFET footer (gate CLK) under the whole PDN. The footer is needed:
* a Type-A gate's inputs come from Type-B drivers, low during precharge, so
* nab is high then and its PDN nFET would fight the precharge device.
* DML sizing: the documents' method ("Dual Mode Logic - High speed and energy
* efficient address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic
* for Ultra Low Power Applications", section "DML structure and principle of
* operation") is a principle, not a width table: the complementary network
* (the one not evaluating in dynamic mode) and the precharge device minimum,
* the evaluating network sized for speed, in the process at hand.
* Here the output stage's pFETs (complementary) and the CLK pFET (precharge)
* are at the pFET minimum 0.42, and its nFETs, footer included, take
* W = 0.65 um,
* the point the SKY130 sizing study chose for this cell (make dml-sizing,
* reports/dml_sizing.tsv: each evaluating width built, extracted with R and C
* and simulated beside hd xor2_1; chosen: within the width goal, hd + 2
* sites, the narrowest width that evaluates within 0.5x the hd cell's worst
* arc, else the fastest):
* no width reaches 0.5x hd xor2_1's worst arc (0.9x at best); 0.65 um (one
* finger, 8 sites) is the fastest within the width goal: the narrower points
* route into 11 sites, and from 0.84 um the nFETs fold (15 sites and more).
* The NOR2 is an internal static stage outside both networks; nab rising is
* on the evaluation path (A = B = 0), so it keeps the sizes of a static xor2
* (P 1.00 in series, N 0.65).
* nab is not monotonic in dynamic mode: inputs that arrive after the
* evaluation edge, while nab is still high from the precharge state 00, open
* the footed path and discharge X wrongly (a tt check on the extracted
* netlist: inputs 50 ps late, X down to 1.06 V; 200 ps, 0.02 V) until the
* static pull-up restores it. The inputs are to move with CLK, as a DML
* driver's do.
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlxor2a_1 A B CLK X VGND VNB VPB VPWR
* NOR2: nab = !(A|B)
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 nab B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 nab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nab B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* output stage: X = !(A&B | nab), precharge pFET, footer
XP2 pn2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP3 pn2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP4 X nab pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 X B nn1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 nn1 A fn VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN4 X nab fn VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XNF fn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
