# Block flow: batik_pcu (preview: 18 of the 21 batik cells)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-16T08:55:27Z, 8 cores, CPUs 0-7, load 8.71 5.81 7.26). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 194 |
| fill instances | 295 |
| batik instances | 67 of 18 cell types |
| sky130_fd_sc_hd instances in the netlist | 81 |
| utilisation (cell area / core area) | 53.2 % |
| core / die area | 3389.5 / 3863.87 um^2 |
| routed wirelength (detailed route) | 1933 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8208 ns, worst hold slack 0.6937 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 5.0399 ns, worst hold slack 1.2775 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlnor2af_2 2, dmlxor2b_1 2, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 24.0 |
| synth | 1.3 |
| floorplan | 3.0 |
| place | 4.5 |
| cts | 7.5 |
| route | 24.2 |
| finish | 6.0 |
| orfs_total | 66.8 |
| keep | 0.0 |
| drc | 7.7 |
| lvs | 2.4 |
| sta_tt | 0.5 |
| sta_ss | 0.6 |
| **total** (orfs_total + sign-off) | 102.0 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.25, 1_2_yosys 0.17, 1_synth 0.88, 2_1_floorplan 0.80, 2_2_floorplan_macro 0.69, 2_3_floorplan_tapcell 0.74, 2_4_floorplan_pdn 0.77, 3_1_place_gp_skip_io 0.93, 3_2_place_iop 0.73, 3_3_place_gp 1.01, 3_4_place_resized 0.99, 3_5_place_dp 0.89, 4_1_cts 7.49, 5_1_grt 8.06, 5_2_route 15.49, 5_3_fillcell 0.68, 6_1_fill 0.77, 6_1_merge 2.73, 6_report 2.52.
