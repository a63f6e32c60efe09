* batik__mux2tg_1 -- X = S ? A1 : A0   (transmission-gate mux, generality case)
* Topology (12 devices), written in M-card form with '+' continuation lines:
*   a0n = !A0, a1n = !A1               (input inverters: no pin drives a
*                                       pass device, as a library mux wants)
*   sn  = !S                           (select inverter)
*   m   = S ? a1n : a0n                (two transmission gates: a0n -> m open
*                                       when S=0 (nFET gate sn, pFET gate S),
*                                       a1n -> m open when S=1 (nFET gate S,
*                                       pFET gate sn)); m = !(S ? A1 : A0)
*   X   = !m                           (output inverter)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65);
* transmission gates P 0.42 / N 0.42; the three inverters drive a pass
* device or two gates and are minimum (P 0.42 / N 0.36).
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built without
* this line, every one of its 72 li1-only attempts failed ("cannot route net
* SN") before met1 routed it in 10 sites (nets A0N,A1N,M,SN): ten minutes on
* two cores; with the line, li1 and met1 are tried together, narrowest first.
* xnor2tg_1 keeps the default (li1 first, then met1) in the generality set.
.subckt batik__mux2tg_1 A0 A1 S X VGND VNB VPB VPWR
* input and select inverters
MP0 a0n A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15
MN0 a0n A0 VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.36 L=0.15
MP1 a1n A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15
MN1 a1n A1 VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.36 L=0.15
MP2 sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15
MN2 sn S VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.36 L=0.15
* transmission gates
MP3 m S a0n VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15
MN3 m sn a0n VNB sky130_fd_pr__nfet_01v8
+ W=0.42 L=0.15
MP4 m sn a1n VPB sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15
MN4 m S a1n VNB sky130_fd_pr__nfet_01v8
+ W=0.42 L=0.15
* output inverter
MP5 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.00 L=0.15
MN5 X m VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.65 L=0.15
.ends
