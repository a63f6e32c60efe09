* batik__dmlxor2b_1 -- DML XOR2, Type-B (unheaded)
* Static mode (CLK held low): X = A ^ B. Dynamic mode: CLK high pre-discharges
* X low; CLK low evaluates (X rises through the PUN when A != B).
* Topology (11 devices), the NOR2-then-AOI21 form of sky130_fd_sc_hd__xor2_1
* (no input inverters: A^B = !(AB + !(A+B))):
*   NOR2:  nab = !(A | B)        (series pFETs A,B; parallel nFETs A,B)
*   PUN:   pFETs (A || B) in series with pFET nab      -> X high iff A != B
*   PDN:   nFETs (B, A) in series || nFET nab          -> X low  iff A == B
* plus a clocked nFET (gate CLK) X -> VGND in parallel with the PDN. No
* header: a Type-B gate's inputs come from Type-A drivers, high during
* precharge, and with A = B = 1 both PUN branches (A, B pFETs) are off, so
* nothing fights the pre-discharge device.
* DML sizing: the documents' method ("Dual Mode Logic - High speed and energy
* efficient address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic
* for Ultra Low Power Applications", section "DML structure and principle of
* operation") is a principle, not a width table: the complementary network
* (the one not evaluating in dynamic mode) and the precharge device minimum,
* the evaluating network sized for speed, in the process at hand.
* Here the output stage's nFETs (complementary) and the CLK nFET
* (pre-discharge) are at the nFET minimum 0.36, and its pFETs take
* W = 1.00 um,
* the point the SKY130 sizing study chose for this cell (make dml-sizing,
* reports/dml_sizing.tsv: each evaluating width built, extracted with R and C
* and simulated beside hd xor2_1; chosen: within the width goal, hd + 2
* sites, the narrowest width that evaluates within 0.5x the hd cell's worst
* arc, else the fastest):
* no width within the width goal reaches 0.5x hd xor2_1's worst arc (1.4x
* here); 0.60 and 0.80 um miss the precharge margin at ss_100C_1v40, and from
* 1.4 um the pFETs fold past 9 sites, so 1.00 um (one finger, 7 sites) is the
* fastest within the goal. In dynamic mode the output glitches while it is
* to stay low (about 0.12 V at tt, reports/dml.tsv dyn_glitch_mv): the
* non-monotonic nab node; a dynamic stage after it sees that glitch.
* The NOR2 is an internal static stage outside both networks; it keeps the
* sizes of a static xor2 (P 1.00 in series, N 0.65).
* The 0.36 um nFETs are written nfet_01v8; the kit's Magic tech extracts a
* standard-cell nFET narrower than 0.42 as special_nfet_01v8 and its combined
* ngspice library models it under that name only, so LVS and simulation read
* them in that form (check/kitform.tcl).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlxor2b_1 A B CLK X VGND VNB VPB VPWR
* NOR2: nab = !(A|B)
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 nab B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 nab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nab B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* output stage: X = !(A&B | nab), pre-discharge nFET
XP2 pn2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP3 pn2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP4 X nab pn2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN2 X B nn1 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN3 nn1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN4 X nab VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XNC X CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
