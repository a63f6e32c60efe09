* bad_narrow_fold -- an nFET of 0.82 um written as one device: it fits the
* row only as two 0.41 um fingers, which would extract as the kit's narrow
* device and no longer match; the build must refuse it (file, line, cause)
.subckt batik__bad_narrow_fold A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.00 L=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.82 L=0.15
.ends
