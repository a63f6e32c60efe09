# dmlnand2b_1: 0.36 um nFETs against its 0.42 um version

Run: make narrow at d9f1809 (char/narrow.sh). Both versions are built by bin/batik, extracted with R and C
(batik/pex.tcl) and simulated by the same benches: char/char.tcl (the Liberty tables,
tt_025C_1v80 and ss_100C_1v60) and char/dml.tcl (reports/dml.tsv's benches). The 0.36 um
version is the library cell (cells/dmlnand2b_1.spice: its series nFETs, the complementary
network of a Type-B gate, and its pre-discharge nFET at 0.36 um, simulated as the kit's
special_nfet_01v8); the 0.42 um one is tests/cases/narrow/dmlnand2b_1_w042.spice.

| figure | 0.36 um | 0.42 um | 0.36 / 0.42 |
|---|---|---|---|
| width (sites) | 4 | 4 | 1.000 |
| met1 nets inside | Y | Y | - |
| tt_025C_1v80 pin A capacitance (fF, mean of rise and fall) | 2.37 | 2.44 | 0.971 |
| tt_025C_1v80 pin B capacitance (fF, mean of rise and fall) | 2.19 | 2.26 | 0.969 |
| tt_025C_1v80 pin CLK capacitance (fF, mean of rise and fall) | 0.90 | 0.96 | 0.938 |
| tt_025C_1v80 static cell_rise, worst data arc (ps, whole table) | 2207.2 | 2208.8 | 0.999 |
| tt_025C_1v80 static cell_rise, worst data arc (ps, table middle) | 169.1 | 171.1 | 0.988 |
| tt_025C_1v80 static cell_fall, worst data arc (ps, whole table) | 1970.0 | 2083.4 | 0.946 |
| tt_025C_1v80 static cell_fall, worst data arc (ps, table middle) | 146.1 | 155.2 | 0.941 |
| tt_025C_1v80 leakage, static mode (nW, mean of the input states) | 0.0014 | 0.0014 | 1.000 |
| ss_100C_1v60 pin A capacitance (fF, mean of rise and fall) | 2.31 | 2.40 | 0.963 |
| ss_100C_1v60 pin B capacitance (fF, mean of rise and fall) | 2.12 | 2.21 | 0.959 |
| ss_100C_1v60 pin CLK capacitance (fF, mean of rise and fall) | 0.85 | 0.94 | 0.904 |
| ss_100C_1v60 static cell_rise, worst data arc (ps, whole table) | 6344.4 | 6347.1 | 1.000 |
| ss_100C_1v60 static cell_rise, worst data arc (ps, table middle) | 304.3 | 307.9 | 0.988 |
| ss_100C_1v60 static cell_fall, worst data arc (ps, whole table) | 8455.0 | 7279.2 | 1.162 |
| ss_100C_1v60 static cell_fall, worst data arc (ps, table middle) | 402.5 | 348.3 | 1.156 |
| ss_100C_1v60 leakage, static mode (nW, mean of the input states) | 0.0026 | 0.0021 | 1.238 |
| tt_025C_1v80 shortest precharge pulse (ps) (char/dml.tcl) | 87.7 | 93.5 | 0.938 |
| tt_025C_1v80 dynamic delay (ps) (char/dml.tcl) | 122.7 | 125.3 | 0.979 |
| tt_025C_1v80 dynamic energy per cycle (fJ) (char/dml.tcl) | 29.93 | 30.30 | 0.988 |
| tt_025C_1v80 static delay (ps) (char/dml.tcl) | 119.8 | 122.1 | 0.981 |
| tt_025C_1v80 static energy per operation (fJ) (char/dml.tcl) | 9.78 | 9.88 | 0.990 |
| ss_100C_1v60 shortest precharge pulse (ps) (char/dml.tcl) | 180.5 | 155.4 | 1.162 |
| ss_100C_1v60 dynamic delay (ps) (char/dml.tcl) | 163.3 | 168.1 | 0.971 |
| ss_100C_1v60 dynamic energy per cycle (fJ) (char/dml.tcl) | 23.71 | 24.11 | 0.983 |
| ss_100C_1v60 static delay (ps) (char/dml.tcl) | 251.5 | 214.7 | 1.171 |
| ss_100C_1v60 static energy per operation (fJ) (char/dml.tcl) | 7.74 | 7.86 | 0.985 |
| ss_100C_1v60 retention, worst output (V) (char/dml.tcl) | 0.0000 | 0.0000 | - |
| ss_100C_1v60 retention within the spec's swing (char/dml.tcl) | yes | yes | - |
| ss_100C_1v40 shortest precharge pulse (ps) (char/dml.tcl) | 238.5 | 197.9 | 1.205 |
| ss_100C_1v40 retention, worst output (V) (char/dml.tcl) | 0.0001 | 0.0001 | 1.000 |
| ss_100C_1v40 retention within the spec's swing (char/dml.tcl) | yes | yes | - |
