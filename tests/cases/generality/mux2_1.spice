* batik__mux2_1 -- X = S ? A1 : A0   (static 2:1 multiplexer, generality case)
* Topology (12 devices), three static stages:
*   sb = !S                           (select inverter)
*   ym = !((A1 & S) | (A0 & sb))      (AOI22: pull-down two 2-stacks A1-S
*                                      and A0-sb; pull-up (A1 || S) in series
*                                      with (A0 || sb))
*   X  = !ym                          (output inverter)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65). The
* AOI22 drives only the output inverter: pFET 2-stacks 0.64, nFET 2-stacks
* 0.42 (batik's inner-stage sizes). The select inverter drives just two gates
* (S's complement into the AOI22) and is off the data path (A0/A1 -> X), so
* it is minimum: P 0.42 / N 0.36. That 0.36 nFET is the one place here where
* the narrow device costs nothing on the data arcs.
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built on li1
* alone first, every layout attempt failed: "cell mux2_1: cannot route net S
* on li1 alone" (72 attempts, 8 sites up). A tristate-inverter version and a
* NAND-NAND version failed their first li1 attempts (9 to 11 sites) as well.
.subckt batik__mux2_1 A0 A1 S X VGND VNB VPB VPWR
* select inverter
XP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* AOI22
XP1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP2 pm S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP3 ym A0 pm VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP4 ym sb pm VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN1 ym A1 nm1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 nm1 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN3 ym A0 nm2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN4 nm2 sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
XP5 X ym VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN5 X ym VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
