* batik__dmlnand2bh_1 -- DML NAND2, Type-B headed: series pFET header (gate CLK) VPWR -> hn -> PUN
* Static mode (CLK held low): Y = !(A & B). Dynamic mode: CLK high
* pre-discharges Y low; CLK low evaluates (Y rises through the PUN).
* Topology: static NAND2 (parallel pFETs A,B; series nFETs A,B) plus a
* clocked nFET (gate CLK) from Y to VGND in parallel with the pull-down.
* DML sizing ("Dual Mode Logic - High speed and energy efficient address
* decoder", Table 1 and text; "Sub Threshold Dual Mode Logic for Ultra Low
* Power Applications", section "DML structure and principle of operation"): the
* complementary network (the one not evaluating in dynamic mode) and the
* precharge device are minimum width (0.42); the evaluating network is sized
* for speed.
* Type-B evaluates through the pull-up. Unheaded: Table 1 keeps the PUN at
* the CMOS width (1.10 = 1.10), so the pFETs take batik's drive-1 P 1.00.
* Headed: Table 1 widens the PUN by 1.55/1.10 = 1.41 for the added series
* header, so header and input pFETs take 1.00 * 1.41 = 1.40 (rounded to a
* width that folds on the 0.01 grid). The series nFETs (complementary) and the
* CLK nFET (pre-discharge) are 0.42.
* Drive 1: evaluating pFETs 1.40 um (drive 2 doubles them); the minimum-size
* devices stay 0.42 at every drive, as the documents' method requires.
* Minimum devices at 0.42 for both types: this cell is not yet re-sized to
* the request's 0.36 nFET minimum (dmlnand2b_1 is; reports/narrow.md compares
* the two widths on it, and the DML sizing issue takes the rest).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlnand2bh_1 A B CLK Y VGND VNB VPB VPWR
XPH hn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
XP0 Y A hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
XP1 Y B hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
XN0 Y A nn1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN1 nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNC Y CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
