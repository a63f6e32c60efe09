# Block flow: batik_pcu (preview: 18 of the 21 batik cells)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` (2026-12-16T06:45:44Z, 8 cores, CPUs 0-7, load 4.14 3.92 4.57). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 186 |
| fill instances | 291 |
| batik instances | 69 of 18 cell types |
| sky130_fd_sc_hd instances in the netlist | 71 |
| utilisation (cell area / core area) | 53.4 % |
| core / die area | 3389.5 / 3844 um^2 |
| routed wirelength (detailed route) | 1915 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 40 errors: This layer can't abut or partially overlap between subcells x23; Metal1 spacing < 0.14um (met1.2) x12; mcon.width < 0.17um (mcon.1) x5 |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 8 errors: ct.1_b x2; m1.2 x1; ct.1 x2; ct.1_a x3 |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| WNS tt (tt_025C_1v80, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 6.8145 ns, worst hold slack 0.6900 ns, TNS 0.0000) |
| WNS ss (ss_100C_1v60, clock 10 ns, routed SPEF) | 0.0000 ns (worst setup slack 4.9652 ns, worst hold slack 1.2924 ns, TNS 0.0000) |

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlxor2b_1 2, eq2_1 4, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 18.1 |
| synth | 0.9 |
| floorplan | 2.4 |
| place | 3.2 |
| cts | 5.0 |
| route | 14.9 |
| finish | 4.2 |
| orfs_total | 45.6 |
| keep | 0.0 |
| drc | 4.4 FAIL |
| lvs | 1.7 |
| sta_tt | 0.4 |
| sta_ss | 0.4 |
| **total** (orfs_total + sign-off) | 70.6 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.12, 1_2_yosys 0.12, 1_synth 0.64, 2_1_floorplan 0.67, 2_2_floorplan_macro 0.58, 2_3_floorplan_tapcell 0.55, 2_4_floorplan_pdn 0.60, 3_1_place_gp_skip_io 0.66, 3_2_place_iop 0.58, 3_3_place_gp 0.68, 3_4_place_resized 0.68, 3_5_place_dp 0.65, 4_1_cts 4.98, 5_1_grt 4.10, 5_2_route 10.15, 5_3_fillcell 0.62, 6_1_fill 0.58, 6_1_merge 1.84, 6_report 1.79.
