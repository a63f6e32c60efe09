* tests/cases/order/dml_nor2_a_unfooted.spice -- DML nor2 Type-A unfooted: precharge pFET (CLK) in parallel with the pull-up, no nFET on CLK (a stand-alone column)
.subckt batik__dml_nor2_a_unfooted A B CLK VGND VNB VPB VPWR Y
XMPA N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B N1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
