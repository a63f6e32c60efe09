# batik cell datasheet

Written by `make datasheet` (scripts/datasheet.tcl); every figure is read from a generated file, "-" = not available.
Sites of 0.46 um; hd = nearest sky130_fd_sc_hd cell (a+b = the hd cells an hd netlist would use, widths summed).
Liberty: batik__tt_025C_1v80.lib; hd: sky130_fd_sc_hd__tt_025C_1v80.lib.
Cin per input in subckt order (fF). Delay: first input -> output, mean of cell_rise/cell_fall at the middle table index (slew, load given); energy: same arc, mean of Liberty rise/fall internal energy at the middle index (fJ). hd figures: the hd cell's arc from the same pin at its own middle index.
Area um2 and leakage (cell_leakage_power, nW) from the Liberty (hd: one hd cell only); max load: the output's max_capacitance (fF), where its transition reaches max_transition.

| cell | function | pins | sites (hd) | area um2 (hd) | breaks | Cin fF | delay ps (hd) | energy fJ (hd) | at slew ns / load fF | leakage nW (hd) | max load fF | picture |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | `Y = !A` | A Y VGND VNB VPB VPWR | 3 (inv_1 3) | 3.75 (3.75) | 0 | 2.6 | 126.7 (104.2) | 3.2 (2.7) | 0.122 / 9.5 | 0.0015 (0.0053) | 110.2 | [png](../build/pictures/inv_1.png) |
| buf_1 | `X = A` | A X VGND VNB VPB VPWR | 4 (buf_1 3) | 5.00 (3.75) | 0 | 2.1 | 170.8 (145.3) | 9.4 (7.9) | 0.122 / 8.1 | 0.0028 (0.0012) | 117.4 | [png](../build/pictures/buf_1.png) |
| xor2_1 | `X = A^B` | A B X VGND VNB VPB VPWR | 8 (xor2_1 7) | 10.01 (8.76) | 1 | 4.3/4.4 | 267.1 (197.8) | 10.8 (8.3) | 0.122 / 6.2 | 0.0023 (0.0043) | 53.6 | [png](../build/pictures/xor2_1.png) |
| xor2_2 | `X = A^B` | A B X VGND VNB VPB VPWR | 13 (xor2_2 13) | 16.27 (16.27) | 1 | 7.0/7.4 | 279.8 (188.9) | 20.2 (15.2) | 0.122 / 8.1 | 0.0032 (0.0056) | 100.2 | [png](../build/pictures/xor2_2.png) |
| xnor2_1 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 8 (xnor2_1 7) | 10.01 (8.76) | 1 | 4.3/4.6 | 180.9 (163.2) | 10.7 (12.7) | 0.122 / 5.9 | 0.0042 (0.0021) | 59.3 | [png](../build/pictures/xnor2_1.png) |
| xnor2_2 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 15 (xnor2_2 13) | 18.77 (16.27) | 1 | 7.2/7.6 | 168.9 (150.8) | 21.9 (24.8) | 0.122 / 7.8 | 0.0063 (0.0077) | 106.3 | [png](../build/pictures/xnor2_2.png) |
| xor3_1 | `X = A^B^C` | A B C X VGND VNB VPB VPWR | 16 (xor3_1 19) | 20.02 (23.77) | 2 | 3.8/4.0/3.7 | 428.2 (362.0) | 23.3 (45.8) | 0.122 / 8.7 | 0.0083 (0.0152) | 60.3 | [png](../build/pictures/xor3_1.png) |
| xnor3_1 | `X = !(A^B^C)` | A B C X VGND VNB VPB VPWR | 16 (xnor3_1 18) | 20.02 (22.52) | 2 | 4.2/3.5/3.7 | 469.6 (442.2) | 24.1 (44.6) | 0.122 / 8.8 | 0.0064 (0.0156) | 60.6 | [png](../build/pictures/xnor3_1.png) |
| xor4_1 | `X = A^B^C^D` | A B C D X VGND VNB VPB VPWR | 20 (xnor2_1+xnor2_1+xor2_1 21) | 25.02 (-) | 4 (heuristic) | 3.7/4.0/4.3/4.6 | 668.8 (-) | 37.7 (-) | 0.122 / 6.2 | 0.0104 (-) | 53.6 | [png](../build/pictures/xor4_1.png) |
| eq2_1 | `X = (A0==B0)&(A1==B1)` | A0 A1 B0 B1 X VGND VNB VPB VPWR | 21 (xor2_1+xor2_1+nor2_1 17) | 26.28 (-) | 3 | 4.2/4.0/4.1/3.5 | 375.8 (-) | 18.5 (-) | 0.122 / 6.6 | 0.0057 (-) | 62.3 | [png](../build/pictures/eq2_1.png) |
| gt1_1 | `X = A&!B` | A B X VGND VNB VPB VPWR | 6 (nor2b_1 5) | 7.51 (6.26) | 0 | 1.8/2.7 | 216.0 (128.3) | 10.9 (5.2) | 0.122 / 6.4 | 0.0035 (0.0022) | 61.3 | [png](../build/pictures/gt1_1.png) |
| dmlnand2bh_1 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 9 (nand2_1 3) | 11.26 (3.75) | 0 | 3.5/2.9/3.0 | 198.6 (115.9) | 6.9 (2.7) | 0.122 / 9.1 | 0.0040 (0.0021) | 76.8 | [png](../build/pictures/dmlnand2bh_1.png) |
| dmlnand2bh_2 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 11 (nand2_2 5) | 13.76 (6.26) | 0 | 4.7/4.4/4.1 | 200.7 (102.3) | 9.4 (4.3) | 0.122 / 12.2 | 0.0041 (0.0025) | 106.8 | [png](../build/pictures/dmlnand2bh_2.png) |
| dmlnand2b_1 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 5 (nand2_1 3) | 6.26 (3.75) | 0 | 2.4/2.2/1.1 | 161.2 (115.9) | 4.3 (2.7) | 0.122 / 9.1 | 0.0014 (0.0021) | 110.8 | [png](../build/pictures/dmlnand2b_1.png) |
| dmlnand2b_2 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 8 (nand2_2 5) | 10.01 (6.26) | 0 | 3.5/3.7/1.1 | 175.9 (102.3) | 7.3 (4.3) | 0.122 / 12.2 | 0.0034 (0.0025) | 107.0 | [png](../build/pictures/dmlnand2b_2.png) |
| dmlnor2af_1 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 9 (nor2_1 3) | 11.26 (3.75) | 0 | 2.8/3.0/2.5 | 306.3 (125.8) | 7.9 (5.1) | 0.122 / 6.6 | 0.0052 (0.0020) | 23.0 | [png](../build/pictures/dmlnor2af_1.png) |
| dmlnor2af_2 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 16 (nor2_2 5) | 20.02 (6.26) | 0 | 5.0/5.1/4.2 | 394.6 (116.7) | 11.6 (9.7) | 0.122 / 8.4 | 0.0053 (0.0019) | 21.1 | [png](../build/pictures/dmlnor2af_2.png) |
| dmlnor2a_1 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 5 (nor2_1 3) | 6.26 (3.75) | 0 | 2.1/2.2/0.9 | 247.5 (125.8) | 4.5 (5.1) | 0.122 / 6.6 | 0.0052 (0.0020) | 25.7 | [png](../build/pictures/dmlnor2a_1.png) |
| dmlnor2a_2 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 8 (nor2_2 5) | 10.01 (6.26) | 0 | 3.4/3.3/0.9 | 327.7 (116.7) | 7.6 (9.7) | 0.122 / 8.4 | 0.0053 (0.0019) | 23.3 | [png](../build/pictures/dmlnor2a_2.png) |
| dmlxor2a_1 | `X = A^B (static CLK=1)` | A B CLK X VGND VNB VPB VPWR | 16 (xor2_1 7) | 20.02 (8.76) | 2 | 4.6/3.7/1.0 | 411.6 (197.8) | 17.0 (8.3) | 0.122 / 6.2 | 0.0070 (0.0043) | 20.8 | [png](../build/pictures/dmlxor2a_1.png) |
| dmlxor2b_1 | `X = A^B (static CLK=0)` | A B CLK X VGND VNB VPB VPWR | 13 (xor2_1 7) | 16.27 (8.76) | 2 | 5.9/4.6/1.0 | 273.8 (197.8) | 16.7 (8.3) | 0.122 / 6.2 | 0.0041 (0.0043) | 56.4 | [png](../build/pictures/dmlxor2b_1.png) |
