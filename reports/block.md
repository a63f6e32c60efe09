# Block flow: batik_pcu (preview: 17 of the 21 batik cells)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-16T07:39:04Z, 8 cores, CPUs 0-7, load 4.40 3.25 3.49). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 193 |
| fill instances | 309 |
| batik instances | 65 of 17 cell types |
| sky130_fd_sc_hd instances in the netlist | 82 |
| utilisation (cell area / core area) | 52.3 % |
| core / die area | 3363.23 / 3792.71 um^2 |
| routed wirelength (detailed route) | 1959 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8399 ns, worst hold slack 0.6936 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 4.9295 ns, worst hold slack 1.2817 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlxor2b_1 2, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 14.7 |
| synth | 0.8 |
| floorplan | 2.3 |
| place | 3.1 |
| cts | 4.7 |
| route | 14.0 |
| finish | 3.9 |
| orfs_total | 42.9 |
| keep | 0.0 |
| drc | 4.2 |
| lvs | 1.7 |
| sta_tt | 0.4 |
| sta_ss | 0.4 |
| **total** (orfs_total + sign-off) | 64.3 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.10, 1_2_yosys 0.11, 1_synth 0.62, 2_1_floorplan 0.68, 2_2_floorplan_macro 0.55, 2_3_floorplan_tapcell 0.57, 2_4_floorplan_pdn 0.55, 3_1_place_gp_skip_io 0.61, 3_2_place_iop 0.52, 3_3_place_gp 0.65, 3_4_place_resized 0.68, 3_5_place_dp 0.60, 4_1_cts 4.72, 5_1_grt 3.81, 5_2_route 9.63, 5_3_fillcell 0.56, 6_1_fill 0.55, 6_1_merge 1.68, 6_report 1.69.
