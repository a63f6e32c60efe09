# flow/ — batik cells in a routed block (OpenROAD-flow-scripts, sky130hd)

`batik_pcu` is an 8-bit parity-and-compare unit built from every batik row cell
(`flow/block.v`, written by `flow/gen_block.tcl`): parity of a and b (xor4_1, xor3_1,
xnor3_1, xor2_1/_2), the parity of a^b by DML xor2 slices (dmlxor2a_1, dmlxor2b_1),
a == b (eq2_1 slices, DML nand2/nor2), a > b (gt1_1 and xnor2_1/_2 slices feeding a
ripple of DML nand2 and inv_1), a == 0 and b == 0 (DML nor2/nand2 trees), and a
self-check bit. Inputs and results are registered in `sky130_fd_sc_hd__dfxtp_1`,
so STA times real flop-to-flop paths through the batik cells. The DML gates run in
static mode: their CLK pins sit on two clock nets held at the static level by
`sky130_fd_sc_hd__conb_1` (`dml_clk_a` = 1 for Type-A, `dml_clk_b` = 0 for Type-B).
Every one of the 21 cells appears at least twice (76 batik instances).
`flow/block_hd.v` is the same logic in hd cells only: a smoke variant that runs the
whole pipeline without batik views.

## Running it

    flow/run.sh [batik|hd]       # whole flow + sign-off + report (build/block/block.md)
    make block                   # the same for batik, then the report to reports/block.md
    tests/run tests/test_block.sh
    BATIK_TAG=2cpu taskset -c 0,1 flow/run.sh batik   # another timing column in the report

`run.sh` runs `batik` unless told `hd`; it stops with `STEP views FAIL` unless
`flow/views.sh` finds LEF, Liberty (tt and ss) and GDS for all 21 cells (defaults:
`build/lef/batik.lef` or `lib/batik.lef`, else `build/cells/*/*.lef`;
`build/lib/batik__{tt_025C_1v80,ss_100C_1v60}.lib`; `build/gds/batik.gds`, else
`build/cells/*/*.gds`). There is no silent fallback to the hd smoke variant
(`tests/test_block.sh` always runs batik). Set `BATIK_LEF`, `BATIK_LIB`,
`BATIK_LIB_SS`, `BATIK_GDS` to point elsewhere.
`BATIK_NETLIST=file.v` runs another netlist of `batik_pcu` (views are then checked
only for the cells it uses), e.g. a preview while some cells are missing:
`tclsh flow/gen_block.tcl -subst "eq2_1 xor4_1" -o build/block/preview.v`
(the named cells are replaced by their hd substitutes); its report goes to
`build/block/report_*.md`, not `reports/`.

| file | what it does |
|---|---|
| `config.mk` | ORFS design config (`DESIGN_CONFIG`); `BATIK_VARIANT=batik` (default) or `hd`; exports `BATIK_SPEC` (spec/batik.tcl, for block.sdc) and `OR_SEED` = spec(seeds orfs), ORFS's only seed (`detailed_route -or_seed`) |
| `block.v`, `block_hd.v`, `gen_block.tcl` | the structural netlists and their generator |
| `block.sdc` | every value from `spec/batik.tcl`: clock on spec(sdc clock_port) with spec(sdc clock_period), input/output delays, input transition on every input (the clock port too: its slew enters the propagated clock tree), output load, `set_timing_derate` late/early on cell and net delays (spec derate), `set_max_transition/capacitance/fanout` on the design (spec limits). ORFS copies it into its results directory, so it finds the spec through `BATIK_SPEC` (else beside itself); `write_sdc` keeps all of it in `6_final.sdc` |
| `keep.tcl` | `PRE_FLOORPLAN_TCL`: power pins connected, then every netlist instance except flops and tie cells `dont_touch` |
| `views.sh` | finds batik's LEF, Liberty and GDS; checks that all 21 cells are in each |
| `run.sh` | one ORFS `make` (synth = netlist copy, floorplan, place, CTS, route, finish/GDS merge), then the checks below, each timed |
| `signoff_drc.sh`, `drc_magic.tcl` | Magic `drc(full)` (counted from `drc listall why`) and the kit's KLayout deck (`sky130A_mr.drc`, feol+beol+offgrid, lyrdb items counted) on `6_final.gds` |
| `signoff_lvs.sh`, `pwr_netlist.tcl`, `extract.tcl`, `lvs_netgen.tcl` | `write_verilog -include_pwr_gnd` of `6_final.odb`; Magic `gds read`, power ports from the GDS pin labels (VDD/VSS), `extract all`, `ext2spice lvs`; netgen against the powered netlist with the kit's hd spice and batik's hand-written `cells/*.spice`; judged by `check/lvs_judge.tcl` |
| `rcx.tcl` | OpenRCX on `6_final.odb` for one RC corner with the kit's rules file spec(rc RC) from `libs.tech/openlane/` (R and C from the rules, no `-lef_res`): `6_final.nom.spef`, `6_final.max.spef` |
| `sta.tcl` | OpenSTA, one fresh process per CI corner (spec ci_corners): hd + batik Liberty of that corner (name and nominal PVT checked), `6_final.sdc`, the SPEF of the corner's RC corner (tt on nom, ss on max); a gate: FAIL (exit 1) on worst setup or hold slack < 0, any max transition / capacitance / fanout violation, or a driven net without parasitics; `BATIK_PERIOD` redefines the clock period (the 0.99x / 1.01x runs); writes the constraints it timed with (`sta_P.sdc`) and the worst paths (`sta_P.rpt`) |
| `spec_check.tcl` | `tclsh flow/spec_check.tcl RESULTS SIGNOFF [NAME=PATH ...]`: each value the flow used (6_final.sdc, each sta_P.sdc, the SPEF each STA read and the rules it was extracted with, each corner's Liberty, the router's `-or_seed`) against spec/batik.tcl, one `ok spec_NAME` / `FAIL spec_NAME` line each; NAME=PATH feeds planted copies |
| `report.sh` | `build/block/block.md` (`block_hd.md` for the smoke variant) from the run's logs, with the spec values used; `make block` / `make block-hd` copy it to `reports/` |
| `pin_access.tcl` | seconds-fast pre-check: OpenROAD's router pin access on every batik cell (upright and mirrored, between hd taps); run first in the batik variant |
| `sim_block.sh` | Icarus logic check of both netlists against the unit's definition (batik cells modelled from `cells/hd_neighbours.tsv`, hd cells from the kit's Verilog) |
| `damage_gds.py` | planted met1 spacing fault for the test |

Everything the flow writes goes to `build/block/` (ORFS `WORK_HOME`; sign-off in
`build/block/signoff/VARIANT/`); `tests/test_block.sh` writes no tracked file
(`gen_block.tcl -dir build/block/gen` is compared with the committed netlists).
Nothing routed is committed. No tool runs under a time limit.

## Sign-off steps after ORFS (each a `STEP` line of `run.sh`)

| step | passes when |
|---|---|
| `rcx_nom`, `rcx_max` | OpenRCX wrote the SPEF of each RC corner a CI corner names |
| `sta_tt`, `sta_ss` | `flow/sta.tcl` gives `ok`: setup and hold slack >= 0, no limit violation, every driven net annotated (unannotated drivers that drive nothing, such as CTS's `clkload` cells and the unused tie outputs, are listed, not failed), no OpenSTA warning in the log |
| `limit_P_0.99x_fails` | STA with the clock at 0.99 x the critical period (period - worst setup slack of `sta_P`) fails, on setup slack alone |
| `limit_P_1.01x_passes` | STA at 1.01 x the critical period passes |
| `spec` | `flow/spec_check.tcl` finds every value as spec/batik.tcl promises |

Why no synthesis: `SYNTH_NETLIST_FILES` is the structural netlist, so ORFS copies it
to `1_2_yosys.v` and Yosys never maps anything; `keep.tcl` then stops `remove_buffers`,
`repair_design` and `repair_timing` from removing, resizing or swapping a cell
(they may still add buffers on nets: port buffers and the clock tree are hd cells).
`run.sh` checks that the routed netlist holds exactly the instances of `block.v`.
Without `keep.tcl`'s early `global_connect`, dont_touch instances keep unconnected
power pins in the odb and the powered netlist, and LVS fails on VDD/VSS.

## Using batik cells in your own ORFS design

The same paths as README.md ("Views, one path each"), through the platform's
ADDITIONAL_* variables in your `config.mk` (sky130hd platform: batik cells are
2.72 um high on the `unithd` site, with met1 rails VPWR/VGND, and the platform's
tap cells stand in their rows; batik cells have no taps of their own):

    export ADDITIONAL_LEFS += $(BATIK)/lib/batik.lef
    export ADDITIONAL_LIBS += $(BATIK)/lib/batik__tt_025C_1v80.lib
    export ADDITIONAL_GDS  += $(BATIK)/build/gds/batik.gds     # from `make` (make gds)

The GDS merge fails if a LEF macro has no GDS cell; build/gds/batik.gds holds every
cell of lib/batik.lef (tests/test_gds.sh). For sign-off at the slow corner use
`lib/batik__ss_100C_1v60.lib` with the hd `ss_100C_1v60` Liberty (see `flow/sta.tcl`).

The cells (module `batik__NAME`, pins as in `cells/NAME.spice`; functions in
`cells/hd_neighbours.tsv`):

| group | cells |
|---|---|
| static XOR/XNOR | xor2_1, xor2_2, xnor2_1, xnor2_2, xor3_1, xnor3_1, xor4_1 (4-input parity) |
| comparator slices | eq2_1 (X = (A0==B0)&(A1==B1)), gt1_1 (X = A&!B) |
| DML nand2, Type-B (CLK = 0 static) | dmlnand2bh_1, dmlnand2bh_2 (headed), dmlnand2b_1, dmlnand2b_2 |
| DML nor2, Type-A (CLK = 1 static) | dmlnor2af_1, dmlnor2af_2 (footed), dmlnor2a_1, dmlnor2a_2 |
| DML xor2 | dmlxor2a_1 (Type-A), dmlxor2b_1 (Type-B) |
| basic | inv_1, buf_1 |

Synthesis: ORFS hands ADDITIONAL_LIBS to Yosys and ABC with the platform's Liberty,
so ABC maps behavioural RTL onto batik's static cells where its area and delay model
prefers them. The DML cells are `dont_use : true` (ABC reads their static-mode
function and would leave CLK floating): instantiate them in structural Verilog, tie
each CLK to its static level for static mode (Type-A 1, Type-B 0) or drive it with a
clock for dynamic mode, whose precharge/evaluate arcs the Liberty models on the CLK
pin (valid when the data inputs move with CLK, as in a DML chain). Keep hand-placed
instances from being resized away by marking them dont_touch (see `keep.tcl`, as a
`PRE_FLOORPLAN_TCL` hook).

`make lvs` of ORFS does not work on sky130hd; use `flow/signoff_lvs.sh RESULTS_DIR OUTDIR TOP`
(Magic extraction + netgen), and `flow/signoff_drc.sh GDS OUTDIR TOP` for DRC.
