# batik cell datasheet

Written by `make datasheet` (scripts/datasheet.tcl) at 651c0a1; every figure is read from a generated file, "-" = not available.
Sites of 0.46 um; hd = nearest sky130_fd_sc_hd cell (a+b = the hd cells an hd netlist would use, widths summed).
Liberty: batik__tt_025C_1v80.lib; hd: sky130_fd_sc_hd__tt_025C_1v80.lib.
Cin per input in subckt order (fF). Delay: first input -> output, mean of cell_rise/cell_fall at the middle table index (slew, load given); energy: same arc, mean of Liberty rise/fall internal energy at the middle index (fJ). hd figures: the hd cell's arc from the same pin at its own middle index.
Area um2 and leakage (cell_leakage_power, nW) from the Liberty (hd: one hd cell only); max load: the output's max_capacitance (fF), where its transition reaches max_transition.
met1 nets: nets routed on met1 inside the cell (the build's route.txt; none = li1 alone), where a block router finds them as obstructions.

| cell | function | pins | sites (hd) | area um2 (hd) | breaks | Cin fF | delay ps (hd) | energy fJ (hd) | at slew ns / load fF | leakage nW (hd) | max load fF | met1 nets | picture |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | `Y = !A` | A Y VGND VNB VPB VPWR | 3 (inv_1 3) | 3.75 (3.75) | 0 | 2.6 | 127.7 (104.2) | 3.3 (2.7) | 0.122 / 9.5 | 0.0015 (0.0053) | 109.7 | none | [png](../build/pictures/inv_1.png) |
| buf_1 | `X = A` | A X VGND VNB VPB VPWR | 3 (buf_1 3) | 3.75 (3.75) | 0 | 2.1 | 166.3 (145.3) | 7.9 (7.9) | 0.122 / 8.1 | 0.0028 (0.0012) | 97.1 | none | [png](../build/pictures/buf_1.png) |
| xor2_1 | `X = A^B` | A B X VGND VNB VPB VPWR | 7 (xor2_1 7) | 8.76 (8.76) | 1 | 4.6/4.5 | 229.7 (197.8) | 10.6 (8.3) | 0.122 / 6.2 | 0.0024 (0.0043) | 53.7 | none | [png](../build/pictures/xor2_1.png) |
| xor2_2 | `X = A^B` | A B X VGND VNB VPB VPWR | 13 (xor2_2 13) | 16.27 (16.27) | 1 | 10.3/8.7 | 203.9 (188.9) | 21.3 (15.2) | 0.122 / 8.1 | 0.0048 (0.0056) | 104.5 | NAB,A,PN2,X | [png](../build/pictures/xor2_2.png) |
| xnor2_1 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 7 (xnor2_1 7) | 8.76 (8.76) | 1 | 4.6/4.6 | 179.0 (163.2) | 10.5 (12.7) | 0.122 / 5.9 | 0.0036 (0.0021) | 61.2 | none | [png](../build/pictures/xnor2_1.png) |
| xnor2_2 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 11 (xnor2_2 13) | 13.76 (16.27) | 1 | 11.0/8.8 | 154.0 (150.8) | 20.5 (24.8) | 0.122 / 7.8 | 0.0073 (0.0077) | 120.6 | A,B,NS,Y,PP1 | [png](../build/pictures/xnor2_2.png) |
| xor3_1 | `X = A^B^C` | A B C X VGND VNB VPB VPWR | 14 (xor3_1 19) | 17.52 (23.77) | 2 | 3.9/4.0/3.7 | 414.2 (362.0) | 22.2 (45.8) | 0.122 / 8.7 | 0.0083 (0.0152) | 60.7 | T,A,B,S1NS,S2NS | [png](../build/pictures/xor3_1.png) |
| xnor3_1 | `X = !(A^B^C)` | A B C X VGND VNB VPB VPWR | 15 (xnor3_1 18) | 18.77 (22.52) | 2 | 4.0/3.5/3.7 | 461.8 (442.2) | 23.5 (44.6) | 0.122 / 8.8 | 0.0064 (0.0156) | 60.7 | T,S1NAB,S2NAB,A,S2NS | [png](../build/pictures/xnor3_1.png) |
| xor4_1 | `X = A^B^C^D` | A B C D X VGND VNB VPB VPWR | 26 (xnor2_1+xnor2_1+xor2_1 21) | 32.53 (-) | 4 (heuristic) | 3.5/3.9/4.0/4.6 | 651.8 (-) | 35.7 (-) | 0.122 / 6.2 | 0.0104 (-) | 54.0 | T1,T2,S3NAB,B,C,D,S1NS,S2NS,S3PN2 | [png](../build/pictures/xor4_1.png) |
| eq2_1 | `X = (A0==B0)&(A1==B1)` | A0 A1 B0 B1 X VGND VNB VPB VPWR | 18 (xor2_1+xor2_1+nor2_1 17) | 22.52 (-) | 3 | 4.1/4.0/4.1/3.5 | 361.5 (-) | 17.4 (-) | 0.122 / 6.6 | 0.0057 (-) | 62.7 | D0,A0,A1,B0 | [png](../build/pictures/eq2_1.png) |
| gt1_1 | `X = A&!B` | A B X VGND VNB VPB VPWR | 5 (nor2b_1 5) | 6.26 (6.26) | 0 | 1.7/2.5 | 207.0 (128.3) | 9.4 (5.2) | 0.122 / 6.4 | 0.0035 (0.0022) | 61.6 | none | [png](../build/pictures/gt1_1.png) |
| dmlnand2bh_1 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 4 (nand2_1 3) | 5.00 (3.75) | 0 | 2.4/2.2/2.0 | 195.3 (115.9) | 3.9 (2.7) | 0.122 / 9.1 | 0.0014 (0.0021) | 53.8 | Y | [png](../build/pictures/dmlnand2bh_1.png) |
| dmlnand2bh_2 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 7 (nand2_2 5) | 8.76 (6.26) | 0 | 3.7/3.3/3.1 | 192.3 (102.3) | 6.1 (4.3) | 0.122 / 12.2 | 0.0028 (0.0025) | 102.7 | none | [png](../build/pictures/dmlnand2bh_2.png) |
| dmlnand2b_1 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 4 (nand2_1 3) | 5.00 (3.75) | 0 | 2.4/2.2/0.9 | 154.7 (115.9) | 4.0 (2.7) | 0.122 / 9.1 | 0.0014 (0.0021) | 110.6 | Y | [png](../build/pictures/dmlnand2b_1.png) |
| dmlnand2b_2 | `Y = !(A&B) (static CLK=0)` | A B CLK Y VGND VNB VPB VPWR | 6 (nand2_2 5) | 7.51 (6.26) | 0 | 3.6/3.4/0.9 | 159.6 (102.3) | 6.4 (4.3) | 0.122 / 12.2 | 0.0028 (0.0025) | 122.1 | none | [png](../build/pictures/dmlnand2b_2.png) |
| dmlnor2af_1 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 4 (nor2_1 3) | 5.00 (3.75) | 0 | 2.1/2.5/1.8 | 258.6 (125.8) | 4.4 (5.1) | 0.122 / 6.6 | 0.0052 (0.0020) | 26.0 | Y | [png](../build/pictures/dmlnor2af_1.png) |
| dmlnor2af_2 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 7 (nor2_2 5) | 8.76 (6.26) | 0 | 3.2/3.4/2.7 | 313.5 (116.7) | 6.4 (9.7) | 0.122 / 8.4 | 0.0053 (0.0019) | 25.1 | none | [png](../build/pictures/dmlnor2af_2.png) |
| dmlnor2a_1 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 4 (nor2_1 3) | 5.00 (3.75) | 0 | 1.8/2.0/0.9 | 243.5 (125.8) | 3.7 (5.1) | 0.122 / 6.6 | 0.0051 (0.0020) | 26.2 | none | [png](../build/pictures/dmlnor2a_1.png) |
| dmlnor2a_2 | `Y = !(A\|B) (static CLK=1)` | A B CLK Y VGND VNB VPB VPWR | 4 (nor2_2 5) | 5.00 (6.26) | 0 | 2.3/2.2/1.0 | 294.5 (116.7) | 5.1 (9.7) | 0.122 / 8.4 | 0.0052 (0.0019) | 25.7 | none | [png](../build/pictures/dmlnor2a_2.png) |
| dmlxor2a_1 | `X = A^B (static CLK=1)` | A B CLK X VGND VNB VPB VPWR | 8 (xor2_1 7) | 10.01 (8.76) | 0 | 5.3/4.8/2.0 | 312.9 (197.8) | 12.3 (8.3) | 0.122 / 6.2 | 0.0048 (0.0043) | 23.7 | NAB,A,B,X | [png](../build/pictures/dmlxor2a_1.png) |
| dmlxor2b_1 | `X = A^B (static CLK=0)` | A B CLK X VGND VNB VPB VPWR | 7 (xor2_1 7) | 8.76 (8.76) | 1 | 4.3/4.7/1.1 | 236.3 (197.8) | 12.9 (8.3) | 0.122 / 6.2 | 0.0023 (0.0043) | 53.7 | X,B,PN2 | [png](../build/pictures/dmlxor2b_1.png) |
