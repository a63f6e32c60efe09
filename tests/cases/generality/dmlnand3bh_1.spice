* batik__dmlnand3bh_1 -- DML NAND3, Type-B headed (generality case)
* Static mode (CLK held low): Y = !(A & B & C). Dynamic mode: CLK high
* pre-discharges Y low (and opens the header); CLK low evaluates (Y rises
* through the PUN).
* Topology (8 devices): header pFET (gate CLK) VPWR -> hn; three parallel
* pFETs A, B, C from hn to Y; series nFET stack A-B-C from Y to VGND; a
* clocked nFET (gate CLK) from Y to VGND across the pull-down.
* DML sizing, as batik's dmlnand2bh: the evaluating network (PUN) takes the
* static drive-1 P 1.00 scaled by the headed ratio 1.41 -> 1.40, the header
* the same width as the network it is in series with.
* The complementary network (the series nFET stack) stays at 0.42, not the
* template's 0.36: in static mode Y falls through three series nFETs, the
* slowest edge of the cell, and at the ss corner (1.60 V, 100 C, schematic)
* a 0.36 stack slowed that fall by about 20 % in an ngspice run of this
* schematic made while writing it (116 -> 138 ps into 2 fF, 304 -> 364 ps
* into 10 fF; at tt it was no slower).
* The pre-discharge nFET stands alone between Y and VGND and only has to
* empty Y during the precharge phase: it takes the template minimum 0.36.
* Written in M-card form with '+' continuation lines and ngspice's '$'
* end-of-line comments (a narrow nFET in M-card form for the LVS tests).
.subckt batik__dmlnand3bh_1 A B C CLK Y
+ VGND VNB VPB VPWR   $ power pins on a continuation line
MPH hn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
MP0 Y A hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
MP1 Y B hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
MP2 Y C hn VPB sky130_fd_pr__pfet_01v8_hvt W=1.40 L=0.15
MN0 Y A nn1 VNB sky130_fd_pr__nfet_01v8
+ W=0.42 L=0.15   $ stack, output side
MN1 nn1 B nn2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 nn2 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC Y CLK VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.36 L=0.15   $ pre-discharge, alone across the pull-down
.ends

