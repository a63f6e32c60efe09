* batik__dmlxor2a_1 -- DML XOR2, Type-A (unfooted)
* Static mode (CLK held high): X = A ^ B. Dynamic mode: CLK low precharges X
* high; CLK high evaluates (X falls through the PDN when A == B).
* Topology (13 devices): input inverters give An = !A, Bn = !B (DML needs true
* and complement inputs); one complementary XOR stage:
*   PUN: pFETs (An, B) in series  || pFETs (A, Bn) in series   -> X high iff A != B
*   PDN: nFETs (A, B) in series   || nFETs (An, Bn) in series  -> X low  iff A == B
* plus a clocked pFET (gate CLK) VPWR -> X in parallel with the PUN.
* DML sizing ("Dual Mode Logic - High speed and energy efficient address
* decoder", Table 1 and text; "Sub Threshold Dual Mode Logic for Ultra Low
* Power Applications", section "DML structure and principle of operation"): the
* complementary network (the one not evaluating in dynamic mode) and the
* precharge device are minimum width (0.42); the evaluating network is sized
* for speed.
* Type-A evaluates through the PDN: its 2-stacks take batik's drive-1 N 0.65
* (Table 1: unfooted PDN = CMOS PDN width). PUN pFETs and the CLK pFET are
* 0.42. The input inverters drive two gates each: P 0.64 / N 0.42.
* Minimum devices at 0.42 for both types: this cell is not yet re-sized to
* the request's 0.36 nFET minimum (dmlnand2b_1 is; reports/narrow.md compares
* the two widths on it, and the DML sizing issue takes the rest).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlxor2a_1 A B CLK X VGND VNB VPB VPWR
XPIA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XNIA An A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPIB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XNIB Bn B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP0 pu1 An VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP1 X B pu1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP2 pu2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP3 X Bn pu2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 X A nd1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN1 nd1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN2 X An nd2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XN3 nd2 Bn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
