* batik__dmlnand2bh_1 -- DML NAND2, Type-B headed: series pFET header (gate CLK) VPWR -> hn -> PUN
* Static mode (CLK held low): Y = !(A & B). Dynamic mode: CLK high
* pre-discharges Y low; CLK low evaluates (Y rises through the PUN).
* Topology: static NAND2 (parallel pFETs A,B; series nFETs A,B) plus a
* clocked nFET (gate CLK) from Y to VGND in parallel with the pull-down.
* DML sizing: the documents' method ("Dual Mode Logic - High speed and energy
* efficient address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic
* for Ultra Low Power Applications", section "DML structure and principle of
* operation") is a principle, not a width table: the complementary network
* (the one not evaluating in dynamic mode) and the precharge device minimum,
* the evaluating network sized for speed, in the process at hand.
* Here the series nFETs (complementary) and the CLK nFET (pre-discharge) are
* at the nFET minimum 0.36, and the evaluating pFETs, header included, take
* W = 1.00 um,
* the point the SKY130 sizing study chose for this cell (make dml-sizing,
* reports/dml_sizing.tsv: each evaluating width built, extracted with R and C
* and simulated beside hd nand2_1; chosen: within the width goal, hd + 2
* sites, the narrowest width that evaluates within 0.5x the hd cell's worst
* arc, else the fastest):
* with the header in series the pull-up is slower still than the unheaded
* gate's and no width within 5 sites comes near 0.5x (about 1.0x needs 4 um,
* 13 sites); 1.00 um (one finger, 4 sites, the header sharing its diffusion
* with the input pFETs) is the fastest within the width goal (1.4 um folds
* to 7 sites).
* The 0.36 um nFETs are written nfet_01v8; the kit's Magic tech extracts a
* standard-cell nFET narrower than 0.42 as special_nfet_01v8 and its combined
* ngspice library models it under that name only, so LVS and simulation read
* them in that form (check/kitform.tcl).
* batik: allow-met1 -- met1 wires inside this cell are allowed (issues 21, 22
* make it dense on li1 alone).
.subckt batik__dmlnand2bh_1 A B CLK Y VGND VNB VPB VPWR
XPH hn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP0 Y A hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XP1 Y B hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A nn1 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN1 nn1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XNC Y CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
