* good_pass.spice -- a transmission gate from input A to output X: its
* devices reach no rail, but are driven from a signal port.
.subckt batik__tg A S X VGND VNB VPB VPWR
Xsn SB S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xsp SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
Xn A S X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp A SB X VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends
