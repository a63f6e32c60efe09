* tests/cases/order/case16_dml_xor2_a_footed_buf.spice -- 16 devices: DML xor2 Type-A footed (precharge pFET + footer nFET on CLK) with an output inverter
.subckt batik__case16_dml_xor2_a_footed_buf A B CLK VGND VNB VPB VPWR X
XPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB VPWR B M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPAN XI AN M VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPBN M BN XI VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPC XI CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA XI A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB N1 B F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN XI AN N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN N2 BN F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X XI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNO X XI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
