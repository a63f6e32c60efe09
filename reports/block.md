# Block flow: batik_pcu (preview: 18 of the 21 batik cells)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-16T11:09:25Z, 8 cores, CPUs 0-7, load 6.90 7.08 6.13). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 185 |
| fill instances | 310 |
| batik instances | 69 of 18 cell types |
| sky130_fd_sc_hd instances in the netlist | 70 |
| utilisation (cell area / core area) | 52.0 % |
| core / die area | 3363.23 / 3760.14 um^2 |
| routed wirelength (detailed route) | 1879 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8378 ns, worst hold slack 0.7004 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 5.0167 ns, worst hold slack 1.2895 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlxor2b_1 2, eq2_1 4, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 33.1 |
| synth | 1.5 |
| floorplan | 4.0 |
| place | 7.2 |
| cts | 9.7 |
| route | 30.2 |
| finish | 8.5 |
| orfs_total | 88.0 |
| keep | 0.0 |
| drc | 8.0 |
| lvs | 3.5 |
| sta_tt | 0.8 |
| sta_ss | 0.7 |
| **total** (orfs_total + sign-off) | 134.1 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.22, 1_2_yosys 0.21, 1_synth 1.07, 2_1_floorplan 1.21, 2_2_floorplan_macro 0.94, 2_3_floorplan_tapcell 0.93, 2_4_floorplan_pdn 0.96, 3_1_place_gp_skip_io 1.91, 3_2_place_iop 0.99, 3_3_place_gp 1.89, 3_4_place_resized 1.25, 3_5_place_dp 1.15, 4_1_cts 9.70, 5_1_grt 8.36, 5_2_route 20.85, 5_3_fillcell 0.98, 6_1_fill 0.92, 6_1_merge 4.47, 6_report 3.15.
