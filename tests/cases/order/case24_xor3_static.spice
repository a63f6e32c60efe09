* tests/cases/order/case24_xor3_static.spice -- 24 devices: xor3 as two chained static 12-device xor2
.subckt batik__case24_xor3_static A B C VGND VNB VPB VPWR X
XUPIA UAN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUNIA UAN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XUPIB UBN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUNIB UBN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XUPA UM A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUPB VPWR B UM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUPAN T UAN UM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUPBN UM UBN T VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XUNA T A UN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XUNB UN1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XUNAN T UAN UN2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XUNBN UN2 UBN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVPIA VAN T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVNIA VAN T VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVPIB VBN C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVNIB VBN C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVPA VM T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVPB VPWR C VM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVPAN X VAN VM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVPBN VM VBN X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XVNA X T VN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVNB VN1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVNAN X VAN VN2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XVNBN VN2 VBN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
