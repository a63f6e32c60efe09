* batik__dmlnor2a_2 -- DML NOR2, Type-A unfooted
* Static mode (CLK held high): Y = !(A | B). Dynamic mode: CLK low precharges
* Y high; CLK high evaluates (Y falls through the PDN).
* Topology: static NOR2 (series pFETs A,B; parallel nFETs A,B) plus a clocked
* pFET (gate CLK) from VPWR to Y in parallel with the pull-up.
* DML sizing ("Dual Mode Logic - High speed and energy efficient address
* decoder", Table 1 and text; "Sub Threshold Dual Mode Logic for Ultra Low
* Power Applications", section "DML structure and principle of operation"): the
* complementary network (the one not evaluating in dynamic mode) and the
* precharge device are minimum width (0.42); the evaluating network is sized
* for speed.
* Type-A evaluates through the pull-down. Unfooted: Table 1 keeps the PDN at
* the CMOS width (0.46 = 0.46), so the nFETs take batik's drive-1 N 0.65.
* Footed: Table 1 widens the PDN by 0.77/0.46 = 1.67 for the added series
* footer, so footer and input nFETs take 0.65 * 1.67 = 1.09 -> 1.10 (a width
* that folds on the 0.01 grid). The series pFETs (complementary) and the CLK
* pFET (precharge) are 0.42.
* Drive 2: evaluating nFETs 1.30 um (drive 2 doubles them); the minimum-size
* devices stay 0.42 at every drive, as the documents' method requires.
* Minimum devices at 0.42 for both types: this cell is not yet re-sized to
* the request's 0.36 nFET minimum (dmlnand2b_1 is; reports/narrow.md compares
* the two widths on it, and the DML sizing issue takes the rest).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlnor2a_2 A B CLK Y VGND VNB VPB VPWR
XP0 pn1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XP1 Y B pn1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=1.30 L=0.15
.ends
