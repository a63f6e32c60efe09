# cells/ — hand-written schematics

One file per cell, `NAME.spice`, holding `.subckt batik__NAME <signal pins> VGND VNB VPB VPWR`.
These are the source the layout is synthesised from, and the LVS reference: they are
written by hand, not derived from layout or from any kit cell. Each file opens with a
comment giving the function, the topology and the basis of its sizing.

Device rules (checked by `tests/schem_deck.tcl lint`): pull-ups `sky130_fd_pr__pfet_01v8_hvt`
(bulk VPB), pull-downs `sky130_fd_pr__nfet_01v8` (bulk VNB), L = 0.15, widths in µm on a
0.01 grid, W >= 0.42 for pFETs and W >= 0.36 for nFETs (the template's `rows R wmin`). An nFET
narrower than 0.42 is extracted and simulated as the kit's `sky130_fd_pr__special_nfet_01v8`
(README, "Narrow nFETs and M cards"); the DML cells use 0.36 where the study puts a minimum nFET.

The function, pins, static clock level and nearest sky130_fd_sc_hd cell of every cell are kept
machine-readable in [`hd_neighbours.tsv`](hd_neighbours.tsv) (tab-separated, header row; widths in sites are read from the kit LEF by `make report`):

| column | meaning |
|---|---|
| cell | batik cell name (subckt `batik__<cell>`) |
| hd_cell | nearest sky130_fd_sc_hd cell; `a+b+c` = no single hd cell, the hd cells an hd netlist would use |
| function | output as a Verilog-style expression over the input pin names (`!`, `&`, `\|`, `^`, `==`) |
| static_clk | CLK level in static mode (`1` Type-A, `0` Type-B), `-` for cells without CLK |
| output | output pin |
| inputs | signal input pins in subckt order, comma-separated |

`tests/test_schematics.sh` simulates every cell against this table in static mode.

## Cells

| cell | function | pins | devices | nearest hd |
|---|---|---|---|---|
| inv_1 | `Y = !A` | A Y VGND VNB VPB VPWR | 2 | inv_1 |
| buf_1 | `X = A` | A X VGND VNB VPB VPWR | 4 | buf_1 |
| xor2_1 | `X = A^B` | A B X VGND VNB VPB VPWR | 10 | xor2_1 |
| xor2_2 | `X = A^B` | A B X VGND VNB VPB VPWR | 10 | xor2_2 |
| xnor2_1 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 10 | xnor2_1 |
| xnor2_2 | `Y = !(A^B)` | A B Y VGND VNB VPB VPWR | 10 | xnor2_2 |
| xor3_1 | `X = A^B^C` | A B C X VGND VNB VPB VPWR | 20 | xor3_1 |
| xnor3_1 | `X = !(A^B^C)` | A B C X VGND VNB VPB VPWR | 20 | xnor3_1 |
| xor4_1 | `X = A^B^C^D` | A B C D X VGND VNB VPB VPWR | 30 | xnor2_1+xnor2_1+xor2_1 |
| eq2_1 | `X = (A0==B0)&(A1==B1)` | A0 A1 B0 B1 X VGND VNB VPB VPWR | 24 | xor2_1+xor2_1+nor2_1 |
| gt1_1 | `X = A&!B` | A B X VGND VNB VPB VPWR | 6 | nor2b_1 |
| dmlnand2bh_1 | `Y = !(A&B)` | A B CLK Y VGND VNB VPB VPWR | 6 | nand2_1 |
| dmlnand2bh_2 | `Y = !(A&B)` | A B CLK Y VGND VNB VPB VPWR | 6 | nand2_2 |
| dmlnand2b_1 | `Y = !(A&B)` | A B CLK Y VGND VNB VPB VPWR | 5 | nand2_1 |
| dmlnand2b_2 | `Y = !(A&B)` | A B CLK Y VGND VNB VPB VPWR | 5 | nand2_2 |
| dmlnor2af_1 | `Y = !(A\|B)` | A B CLK Y VGND VNB VPB VPWR | 6 | nor2_1 | 3 |
| dmlnor2af_2 | `Y = !(A\|B)` | A B CLK Y VGND VNB VPB VPWR | 6 | nor2_2 | 5 |
| dmlnor2a_1 | `Y = !(A\|B)` | A B CLK Y VGND VNB VPB VPWR | 5 | nor2_1 | 3 |
| dmlnor2a_2 | `Y = !(A\|B)` | A B CLK Y VGND VNB VPB VPWR | 5 | nor2_2 | 5 |
| dmlxor2a_1 | `X = A^B` | A B CLK X VGND VNB VPB VPWR | 12 | xor2_1 |
| dmlxor2b_1 | `X = A^B` | A B CLK X VGND VNB VPB VPWR | 11 | xor2_1 |

## Sizing

- Static cells use batik's drive-1 balance P 1.00 / N 0.65 on the output stage (2-stacks
  included); `_2` doubles the output stage. Inner stages that drive only a few gates are small
  (P 0.42–0.64 / N 0.42).
- DML cells follow the documents' method ("Dual Mode Logic - High speed and energy efficient
  address decoder", Table 1 and text; "Sub Threshold Dual Mode Logic for Ultra Low Power
  Applications", section "DML structure and principle of operation") as a principle: the
  complementary network (the one not evaluating: pull-up in Type-A, pull-down in Type-B) and
  the precharge device at the row minimum (nFET 0.36, pFET 0.42), the evaluating network
  (footer or header included) sized for speed in SKY130. The width of the evaluating devices,
  for each cell and drive, is the point the sizing study chose (`make dml-sizing`,
  reports/dml_sizing.tsv; README, "DML sizing in SKY130"); each schematic says which and why,
  and tests/test_dml_sizing.sh holds the schematics to the study.
- DML XOR2: the NOR2-then-AOI21 form, X = !(A&B | !(A|B)), with no input inverters; Type-A adds
  a CLK pFET across the output stage's pull-up and a CLK footer under its pull-down (its
  inputs are low during precharge, so the NOR2 node is high then); Type-B a CLK nFET across
  the pull-down (its inputs are high during precharge: no header needed).

## Planted faults

`tests/cases/schem/bad_<cell>.spice` are deliberately wrong copies that `tests/test_schematics.sh`
must fail (it prints `ok bad_<cell> fault caught`): `bad_xor2_1` (AOI21 series pFET gated by A
instead of the NOR output), `bad_xnor2_1` (inner series stack node cut), `bad_gt1_1` (A and B
swapped), `bad_dmlnand2b_1` (CLK and A swapped). They are fixed copies: if a cell is redrawn,
regenerate its fault file by the same one-line edit. Each is instantiated with the good cell's
pin order, and each output is kicked to the wrong rail through 1 kΩ early in every input step,
so a floating (charge-held) output is caught too.
