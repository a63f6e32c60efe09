* batik__xor2tg_1 -- X = A ^ B   (transmission-gate XOR, generality case)
* Topology (10 devices):
*   an = !A, bn = !B                   (input inverters)
*   m  = B ? A : an                    (two transmission gates: A -> m open
*                                       when B=1 (nFET gate B, pFET gate bn),
*                                       an -> m open when B=0 (nFET gate bn,
*                                       pFET gate B)); m = !(A ^ B)
*   X  = !m                            (output inverter: restores the level
*                                       and isolates the pass network)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65). The
* transmission gates load only the output inverter's gates: P 0.42 / N 0.42.
* The two input inverters drive one pass device (an) or two gates (bn) and
* are minimum: P 0.42 / N 0.36. The 0.36 nFETs only discharge a small internal
* node (a pass gate's source or two gates), never the output.
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built on li1
* alone first, every layout attempt failed: "cell xor2tg_1: cannot route
* net M on li1 alone".
.subckt batik__xor2tg_1 A B X VGND VNB VPB VPWR
* input inverters
XP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 an A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP1 bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 bn B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* transmission gates
XP2 m bn A VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 m B A VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 m B an VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN3 m bn an VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
XP4 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN4 X m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
