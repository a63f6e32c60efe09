* fold_w1 -- an nFET of 1.00 um written as one device: taller than the row
* (0.65 um), it folds into two 0.50 um fingers, wide enough for the rule
* (a width that reads as the integer 1 once divided as an integer, 0 um a finger)
.subckt batik__fold_w1 A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
.ends
