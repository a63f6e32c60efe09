* tests/cases/order/dml_nand2_b_headed.spice -- DML nand2 Type-B headed: header pFET (CLK) in series with the pull-up, pre-discharge nFET (CLK) in parallel with the pull-down
.subckt batik__dml_nand2_b_headed A B CLK VGND VNB VPB VPWR Y
XMPH H CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA Y A H VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB H B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND Y CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
