* tests/cases/order/xor2_static.spice -- static 12-device xor2 (input inverters + AOI-style core); pull-up and pull-down gate orders disagree, so breaks are forced
.subckt batik__xor2_static A B VGND VNB VPB VPWR X
XPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB VPWR B M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPAN X AN M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPBN M BN X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN X AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN N2 BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
