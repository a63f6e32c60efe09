# Block flow: batik_pcu (every batik row cell)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-17T00:00:16Z, 8 cores, CPUs 0-7, load 3.98 4.14 3.40). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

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
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 4.9973 ns, worst hold slack 1.2658 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlnor2af_2 2, dmlxor2a_1 2, dmlxor2b_1 2, eq2_1 4, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2, xor4_1 3.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 39.0 |
| synth | 1.0 |
| floorplan | 2.6 |
| place | 3.4 |
| cts | 6.2 |
| route | 22.6 |
| finish | 4.8 |
| orfs_total | 56.3 |
| keep | 0.0 |
| drc | 5.0 |
| lvs | 2.3 |
| sta_tt | 0.5 |
| sta_ss | 0.5 |
| **total** (orfs_total + sign-off) | 103.6 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.14, 1_2_yosys 0.13, 1_synth 0.74, 2_1_floorplan 0.84, 2_2_floorplan_macro 0.61, 2_3_floorplan_tapcell 0.62, 2_4_floorplan_pdn 0.55, 3_1_place_gp_skip_io 0.65, 3_2_place_iop 0.61, 3_3_place_gp 0.67, 3_4_place_resized 0.72, 3_5_place_dp 0.77, 4_1_cts 6.16, 5_1_grt 6.19, 5_2_route 15.81, 5_3_fillcell 0.57, 6_1_fill 0.70, 6_1_merge 1.99, 6_report 2.10.
