* batik__inv_1 -- Y = !A
* Topology: one static CMOS inverter (1 pFET, 1 nFET).
* Sizing: typical hd drive-1 balance, P 1.00 / N 0.65 (pFET ~1.5x nFET for
* equal rise/fall). Widths in um, L = 0.15. nFET W >= 0.42 because the kit's
* combined ngspice library has no nfet_01v8 model below W = 0.42 at L = 0.15.
.subckt batik__inv_1 A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
