# Block flow: batik_pcu (every batik row cell)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-17T01:56:10Z, 8 cores, CPUs 0-7, load 4.23 3.43 2.98). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 180 |
| fill instances | 293 |
| batik instances | 76 of 21 cell types |
| sky130_fd_sc_hd instances in the netlist | 58 |
| utilisation (cell area / core area) | 52.9 % |
| core / die area | 3415.78 / 3880.04 um^2 |
| routed wirelength (detailed route) | 2055 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8248 ns, worst hold slack 0.6823 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 4.9961 ns, worst hold slack 1.2659 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlnor2af_2 2, dmlxor2a_1 2, dmlxor2b_1 2, eq2_1 4, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2, xor4_1 3.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 41.6 |
| synth | 1.3 |
| floorplan | 3.3 |
| place | 4.2 |
| cts | 8.1 |
| route | 31.2 |
| finish | 6.5 |
| orfs_total | 77.1 |
| keep | 0.0 |
| drc | 6.5 |
| lvs | 2.7 |
| sta_tt | 0.6 |
| sta_ss | 0.6 |
| **total** (orfs_total + sign-off) | 129.1 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.18, 1_2_yosys 0.18, 1_synth 0.96, 2_1_floorplan 1.06, 2_2_floorplan_macro 0.74, 2_3_floorplan_tapcell 0.75, 2_4_floorplan_pdn 0.77, 3_1_place_gp_skip_io 0.88, 3_2_place_iop 0.77, 3_3_place_gp 0.80, 3_4_place_resized 0.95, 3_5_place_dp 0.79, 4_1_cts 8.08, 5_1_grt 7.31, 5_2_route 23.02, 5_3_fillcell 0.84, 6_1_fill 0.77, 6_1_merge 3.12, 6_report 2.65.
