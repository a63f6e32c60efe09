# Block flow: batik_pcu (every batik row cell)

Written by `flow/report.sh` from the logs of `flow/run.sh batik` at commit d9f1809 (2026-12-17T23:04:11Z, 8 cores, CPUs 0-7, load 1.47 1.82 3.89). Netlist `flow/block.v`. Sources: ORFS metrics (`build/block/logs/sky130hd/batik_pcu/batik/*.json`), sign-off logs in `build/block/signoff/batik/`.

| measure | value |
|---|---|
| cell instances (stdcell, incl. taps, excl. fill) | 168 |
| fill instances | 249 |
| batik instances | 76 of 21 cell types |
| sky130_fd_sc_hd instances in the netlist | 61 |
| utilisation (cell area / core area) | 55.6 % |
| core / die area | 2852.74 / 3332.75 um^2 |
| routed wirelength (detailed route) | 1839 um |
| router DRC errors after detailed route | 0 |
| DRC Magic drc(full) | 0 errors |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 errors |
| LVS (Magic extraction vs write_verilog -include_pwr_gnd, netgen) | match |
| STA tt (tt_025C_1v80, SPEF `6_final.nom.spef`, RC corner nom) | **ok**: worst setup slack 6.7537 ns, worst hold slack 0.6223 ns (WNS 0.0000, TNS 0.0000) at clock 10.0000 ns, derates -early 0.9500, -late 1.0500; critical period 3.2463 ns; violations: max transition 0, max capacitance 0, max fanout 0; parasitics: 152 nets from the SPEF, 4 unannotated drivers, 0 of them with loads, 4 driving nothing (clkload0/X, clkload1/X, tie_clk/LO, tie_clkb/HI); 0 partially unannotated |
| STA tt at 0.99x the critical period (must fail) | FAIL at 3.2138 ns (worst setup slack -0.0325 ns) |
| STA tt at 1.01x the critical period (must pass) | ok at 3.2788 ns (worst setup slack 0.0325 ns) |
| STA ss (ss_100C_1v60, SPEF `6_final.max.spef`, RC corner max) | **ok**: worst setup slack 5.0753 ns, worst hold slack 1.2110 ns (WNS 0.0000, TNS 0.0000) at clock 10.0000 ns, derates -early 0.9500, -late 1.0500; critical period 4.9247 ns; violations: max transition 0, max capacitance 0, max fanout 0; parasitics: 152 nets from the SPEF, 4 unannotated drivers, 0 of them with loads, 4 driving nothing (clkload0/X, clkload1/X, tie_clk/LO, tie_clkb/HI); 0 partially unannotated |
| STA ss at 0.99x the critical period (must fail) | FAIL at 4.8755 ns (worst setup slack -0.0492 ns) |
| STA ss at 1.01x the critical period (must pass) | ok at 4.9739 ns (worst setup slack 0.0492 ns) |
| values used vs spec/batik.tcl (`flow/spec_check.tcl`) | 16 as spec, 0 not |

Constraints (from `spec/batik.tcl`; each checked against the routed `6_final.sdc` and the SDC each STA run wrote, `flow/spec_check.tcl`): clock `clk` period 10.0 ns, input/output delay 2.0 / 2.0 ns, input transition 0.1 ns on every input, output load 0.01 pF, derates late 1.05 / early 0.95 (cell and net delays), design limits max transition 1.5 ns, max capacitance 0.13 pF, max fanout 10; RC corners: tt_025C_1v80 on nom (`rules.openrcx.sky130A.nom.calibre`), ss_100C_1v60 on max (`rules.openrcx.sky130A.max.calibre`) (OpenRCX, the kit's rules in `libs.tech/openlane/`); router seed (OR_SEED) 42.

Spec check:

    ok spec_clock_port: used clk (6_final.sdc); clk (sta_tt.sdc); clk (sta_ss.sdc), spec clk
    ok spec_clock_period: used 10.0000 (6_final.sdc); 10.0000 (sta_tt.sdc); 10.0000 (sta_ss.sdc), spec 10.0
    ok spec_input_delay: used 2.0000 on 16 of 16 inputs (6_final.sdc); 2.0000 on 16 of 16 inputs (sta_tt.sdc); 2.0000 on 16 of 16 inputs (sta_ss.sdc), spec 2.0
    ok spec_output_delay: used 2.0000 on 10 of 10 outputs (6_final.sdc); 2.0000 on 10 of 10 outputs (sta_tt.sdc); 2.0000 on 10 of 10 outputs (sta_ss.sdc), spec 2.0
    ok spec_input_transition: used 0.1000 on 17 of 17 inputs (6_final.sdc); 0.1000 on 17 of 17 inputs (sta_tt.sdc); 0.1000 on 17 of 17 inputs (sta_ss.sdc), spec 0.1
    ok spec_output_load: used 0.0100 on 10 of 10 outputs (6_final.sdc); 0.0100 on 10 of 10 outputs (sta_tt.sdc); 0.0100 on 10 of 10 outputs (sta_ss.sdc), spec 0.01
    ok spec_derate_late: used cell 1.0500, net 1.0500 (6_final.sdc); cell 1.0500, net 1.0500 (sta_tt.sdc); cell 1.0500, net 1.0500 (sta_ss.sdc), spec 1.05
    ok spec_derate_early: used cell 0.9500, net 0.9500 (6_final.sdc); cell 0.9500, net 0.9500 (sta_tt.sdc); cell 0.9500, net 0.9500 (sta_ss.sdc), spec 0.95
    ok spec_max_transition: used 1.5000 (6_final.sdc); 1.5000 (sta_tt.sdc); 1.5000 (sta_ss.sdc), spec 1.5
    ok spec_max_capacitance: used 0.1300 (6_final.sdc); 0.1300 (sta_tt.sdc); 0.1300 (sta_ss.sdc), spec 0.13
    ok spec_max_fanout: used 10.0000 (6_final.sdc); 10.0000 (sta_tt.sdc); 10.0000 (sta_ss.sdc), spec 10
    ok spec_rc_tt_025C_1v80: used 6_final.nom.spef extracted with rules.openrcx.sky130A.nom.calibre (rcx_nom.log), read by sta_tt.log, spec rc nom = rules.openrcx.sky130A.nom.calibre
    ok spec_rc_ss_100C_1v60: used 6_final.max.spef extracted with rules.openrcx.sky130A.max.calibre (rcx_max.log), read by sta_ss.log, spec rc max = rules.openrcx.sky130A.max.calibre
    ok spec_corner_tt_025C_1v80: used 2 Liberty files, each tt_025C_1v80 (sta_tt.log), spec temperature 25 vdd 1.80
    ok spec_corner_ss_100C_1v60: used 2 Liberty files, each ss_100C_1v60 (sta_ss.log), spec temperature 100 vdd 1.60
    ok spec_or_seed: used 42 (detailed_route -or_seed, 5_2_route.log), spec 42

Batik instances in the routed netlist: buf_1 4, dmlnand2b_1 5, dmlnand2b_2 5, dmlnand2bh_1 5, dmlnand2bh_2 5, dmlnor2a_1 3, dmlnor2a_2 3, dmlnor2af_1 3, dmlnor2af_2 2, dmlxor2a_1 2, dmlxor2b_1 2, eq2_1 4, gt1_1 8, inv_1 7, xnor2_1 3, xnor2_2 4, xnor3_1 2, xor2_1 2, xor2_2 2, xor3_1 2, xor4_1 3.

## Run time of each step (wall clock, seconds)

| step | 8 cores, CPUs 0-7 |
|---|---|
| pin_access | 20.5 |
| synth | 0.9 |
| floorplan | 2.5 |
| place | 3.6 |
| cts | 5.0 |
| route | 30.1 |
| finish | 4.5 |
| orfs_total | 63.8 |
| keep | 0.0 |
| drc | 4.4 |
| lvs | 2.0 |
| rcx_nom | 0.2 |
| rcx_max | 0.2 |
| sta_tt | 0.4 |
| sta_ss | 0.5 |
| limit_tt_0.99x_fails | 0.4 |
| limit_tt_1.01x_passes | 0.4 |
| limit_ss_0.99x_fails | 0.4 |
| limit_ss_1.01x_passes | 0.4 |
| spec | 0.0 |
| **total** (orfs_total + sign-off) | 93.6 |

synth ... finish: sums of the ORFS sub-steps' `Elapsed time`; orfs_total: wall clock of the one `make` run (includes Makefile overhead).

ORFS sub-steps of this run (from each log's `Elapsed time`, s): 1_1_yosys_canonicalize 0.14, 1_2_yosys 0.13, 1_synth 0.66, 2_1_floorplan 0.72, 2_2_floorplan_macro 0.60, 2_3_floorplan_tapcell 0.57, 2_4_floorplan_pdn 0.60, 3_1_place_gp_skip_io 0.90, 3_2_place_iop 0.56, 3_3_place_gp 0.76, 3_4_place_resized 0.73, 3_5_place_dp 0.62, 4_1_cts 4.96, 5_1_grt 4.91, 5_2_route 24.61, 5_3_fillcell 0.57, 6_1_fill 0.57, 6_1_merge 2.07, 6_report 1.82.
