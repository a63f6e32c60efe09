** good_cont.spice -- xschem style: X devices, '+' continuation, inline
** comments, quoted geometry parameters, SI and 'u' widths, upper case
.INCLUDE "/some/where/models.spice"
.PARAM supply=1.8
.SUBCKT batik__nand2_1 A B
+ VGND VNB VPB VPWR Y   $ ports continue here
XM1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8_HVT L=0.15 W=1u nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 ; xschem writes both
* a comment between devices
xm2 y b vpwr vpb sky130_fd_pr__pfet_01v8_hvt l = 1.5e-7 w = 1e-6
XM3 Y A net1 VNB sky130_fd_pr__nfet_01v8 L=0.15
* comment inside a continuation
+ W=0.65
XM4 NET1 B vgnd vnb sky130_fd_pr__nfet_01v8 W=650n L=0.15u ; tail
.ENDS batik__nand2_1
.end
