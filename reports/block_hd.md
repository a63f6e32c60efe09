# Block flow: batik_pcu (hd-only smoke variant)

Written by `flow/report.sh` from the logs of `flow/run.sh hd` (2026-12-16T03:25:35Z, 8 cores, CPUs 0-7, load 9.74 9.38 8.14). Netlist `flow/block_hd.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/hd/*.json`), sign-off logs in `build/block/signoff/hd/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 177 |
| fill instances | 266 |
| batik instances | 0 of 0 cell types |
| sky130_fd_sc_hd instances in the netlist | 146 |
| utilisation (cell area / core area) | 55.3 % |
| core / die area | 2805.19 / 3219.43 um^2 |
| routed wirelength (detailed route) | 1642 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8229 ns, worst hold slack 0.6413 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 5.6944 ns, worst hold slack 1.2778 ns, TNS 0.0000) |

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 | 2 cores, CPUs 0,1 |
|---|---|---|
| synth | 0.9 | 1.7 |
| floorplan | 2.6 | 4.2 |
| place | 3.1 | 4.9 |
| cts | 5.1 | 7.2 |
| route | 14.3 | 22.0 |
| finish | 5.1 | 6.3 |
| orfs_total | 48.2 | 73.5 |
| keep | 0.0 | 0.0 |
| drc | 5.4 | 7.4 |
| lvs | 1.6 | 2.3 |
| sta_tt | 0.4 | 0.7 |
| sta_ss | 0.5 | 0.6 |
| **total** (orfs_total + sign-off) | 56.1 | 84.5 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.13, 1_2_yosys 0.11, 1_synth 0.70, 2_1_floorplan 0.76, 2_2_floorplan_macro 0.51, 2_3_floorplan_tapcell 0.62, 2_4_floorplan_pdn 0.68, 3_1_place_gp_skip_io 0.69, 3_2_place_iop 0.55, 3_3_place_gp 0.69, 3_4_place_resized 0.60, 3_5_place_dp 0.58, 4_1_cts 5.09, 5_1_grt 5.04, 5_2_route 8.53, 5_3_fillcell 0.70, 6_1_fill 0.75, 6_1_merge 2.17, 6_report 2.19.
