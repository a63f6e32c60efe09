# Block flow: batik_pcu (preview: 11 of the 21 batik cells)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-16T04:03:03Z, 8 cores, CPUs 0-7, load 2.08 2.59 4.12). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 192 |
| fill instances | 304 |
| batik instances | 49 of 11 cell types |
| sky130_fd_sc_hd instances in the netlist | 99 |
| utilisation (cell area / core area) | 54.3 % |
| core / die area | 3102.98 / 3565.88 um^2 |
| routed wirelength (detailed route) | 1873 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8218 ns, worst hold slack 0.6702 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 5.5341 ns, worst hold slack 1.2844 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xor2_1 2.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 12.8 |
| synth | 0.8 |
| floorplan | 2.3 |
| place | 3.1 |
| cts | 4.3 |
| route | 16.4 |
| finish | 3.9 |
| orfs_total | 44.7 |
| keep | 0.0 |
| drc | 3.7 |
| lvs | 1.6 |
| sta_tt | 0.3 |
| sta_ss | 0.3 |
| **total** (orfs_total + sign-off) | 63.4 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.11, 1_2_yosys 0.11, 1_synth 0.62, 2_1_floorplan 0.64, 2_2_floorplan_macro 0.64, 2_3_floorplan_tapcell 0.47, 2_4_floorplan_pdn 0.52, 3_1_place_gp_skip_io 0.64, 3_2_place_iop 0.60, 3_3_place_gp 0.65, 3_4_place_resized 0.63, 3_5_place_dp 0.54, 4_1_cts 4.32, 5_1_grt 4.27, 5_2_route 11.63, 5_3_fillcell 0.52, 6_1_fill 0.51, 6_1_merge 1.79, 6_report 1.64.
