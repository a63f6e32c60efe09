* batik__maj3_1 -- X = (A & B) | (A & C) | (B & C)   (majority, generality case)
* Topology (12 devices): mirror inverting-majority stage, then an inverter.
*   yn pull-down: A-B series stack, in parallel with C in series with
*                 (A || B)   (yn -> nm2 -> A||B -> VGND)
*   yn pull-up:   the mirror of it in pFETs (A-B series || C in series with
*                 (A || B)); majority is self-dual, so the two networks have
*                 the same shape and yn = !maj(A,B,C).
*   X = !yn       (output inverter)
* Sizing: output inverter at batik's drive-1 balance (P 1.00 / N 0.65). The
* mirror stage drives only that inverter's two gates: pFET 2-stacks 0.64 and
* nFET 2-stacks at the template minimum 0.36. The narrow nFETs cost no speed
* that matters: at tt (schematic, 2 fF on X) yn falls through a 0.36 A-B
* stack in 36 ps but rises through the 0.64 pFET stack in 91 ps, so the
* pull-up, not the 0.36 pull-down, sets the stage delay; 0.36 also trims the
* input capacitance the nFETs add on A, B and C.
* batik: allow-met1 -- met1 wires inside this cell are allowed. Built on li1
* alone first, every layout attempt failed: "cell maj3_1: cannot route net B
* on li1 alone" (72 attempts, 8 sites up). A version with the dual
* (non-mirror) pull-up failed its first 30 li1 attempts (8 to 10 sites).
.subckt batik__maj3_1 A B C X VGND VNB VPB VPWR
* mirror stage, pull-up
XP0 pm1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP1 yn B pm1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP2 pm2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP3 pm2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XP4 yn C pm2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* mirror stage, pull-down
XN0 yn A nm1 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN1 nm1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN2 yn C nm2 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN3 nm2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
XN4 nm2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* output inverter
XP5 X yn VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN5 X yn VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ends
