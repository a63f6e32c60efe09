* good_nfm.spice -- nf and m on M cards (ngspice's MOSFET has no mult); lower-case keywords; a transmission gate
* between two internal nodes (reaches the supplies through the inverters)
.subckt xortg a b vgnd vnb vpb vpwr x
mp1 ab a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2
mn1 ab a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 nf=2 m=2
mp2 bb b vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=3
mn2 bb b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
mp3 x bb ab vpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
mn3 x b ab vnb sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends
