* batik__mux2itg_1 -- Y = !(S ? A1 : A0)   (transmission-gate inverting mux)
* Topology (8 devices):
*   sn = !S                            (select inverter)
*   m  = S ? A1 : A0                   (two transmission gates: A0 -> m open
*                                       when S=0 (nFET gate sn, pFET gate S),
*                                       A1 -> m open when S=1 (nFET gate S,
*                                       pFET gate sn))
*   Y  = !m                            (output inverter: restores the level)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65). The
* transmission gates load only the output inverter's gates: P 0.42 / N 0.42.
* The select inverter drives two gates and is off the data path: P 0.42 /
* N 0.36 (the template minimum; it never discharges the output).
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built on li1
* alone first, every layout attempt failed: "cell mux2itg_1: cannot route
* net Y on li1 alone" (72 attempts).
.subckt batik__mux2itg_1 A0 A1 S Y VGND VNB VPB VPWR
XP0 sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN0 sn S VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XP1 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN1 m sn A0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 m sn A1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XN2 m S A1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN3 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
