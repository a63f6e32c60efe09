* tests/cases/order/dml_nor2_a_footed.spice -- DML nor2 Type-A footed: precharge pFET parallel to the pull-up, footer nFET in series with the pull-down
.subckt batik__dml_nor2_a_footed A B CLK VGND VNB VPB VPWR Y
XMPA N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB Y B N1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPC Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNA Y A F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB F B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
