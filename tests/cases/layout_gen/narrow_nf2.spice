* narrow_nf2 -- an inverter whose 0.82 um nFET is written as nf=2: two 0.41 um
* fingers, asked for, which the kit names special_nfet_01v8 (the layout must
* match the schematic in that form)
.subckt batik__narrow_nf2 A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.82 L=0.15 nf=2
.ends
