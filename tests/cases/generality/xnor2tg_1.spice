* batik__xnor2tg_1 -- X = !(A ^ B)   (transmission-gate XNOR, generality case)
* Topology (10 devices):
*   an = !A, bn = !B                   (input inverters)
*   m  = B ? an : A                    (two transmission gates: an -> m open
*                                       when B=1 (nFET gate B, pFET gate bn),
*                                       A -> m open when B=0 (nFET gate bn,
*                                       pFET gate B)); m = A ^ B
*   X  = !m                            (output inverter: restores the level
*                                       and isolates the pass network)
* Sizing as xor2tg_1: output inverter at batik's drive-1 balance (P 1.00 /
* N 0.65), transmission gates P 0.42 / N 0.42, input inverters minimum
* (P 0.42 / N 0.36: they drive a pass device's source or two gates, never
* the output).
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built without
* this line (batik's default: every li1-only attempt first), all 144 li1
* attempts failed and met1 then routed it in 9 sites (nets A,AN,M,B): nine
* minutes on two cores. With the line li1 and met1 are tried together,
* narrowest first. tests/test_selfcheck.sh shows the default on xor2tg_1 at
* one width (--sites 8), which costs a minute.
.subckt batik__xnor2tg_1 A B X VGND VNB VPB VPWR
* input inverters
XP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 an A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP1 bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 bn B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* transmission gates
XP2 m B A VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 m bn A VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 m bn an VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN3 m B an VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
XP4 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN4 X m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
