* batik__buf_1 -- X = A
* Topology: two cascaded static CMOS inverters, A -> net1 -> X (4 devices).
* Sizing: as the kit sizes its drive-1 buffer: both stages P 0.79 / N 0.52
* (pFET ~1.5x nFET for balanced rise and fall). Equal widths in both stages
* also let the two columns share one diffusion at the contacted pitch.
.subckt batik__buf_1 A X VGND VNB VPB VPWR
XP0 net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.79 L=0.15
XN0 net1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
XP1 X net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.79 L=0.15
XN1 X net1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
.ends
