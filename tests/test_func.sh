#!/bin/bash
# tests/test_func.sh -- functional proof after extraction (issue 5 item 4).
# char/func.tcl: every cell's netlist (NETLIST_DIR, default build/netlists =
# extracted with R and C; a missing one is a FAIL) under an
# exhaustive input sequence at tt_025C_1v80 and ss_100C_1v60 in one ngspice
# session per worker, against the Verilog model in Icarus, bit by bit, with
# every sample within 10 % of VDD of a rail (stated swing: 90 % for all cells).
# Planted faults (tests/cases/func/faults.tsv) must be caught:
#   A and B swapped on gt1_1; inner stack node ns of xnor2_1 cut.
# Writes build/results/CELL.sim_tt / CELL.sim_ss (pass|fail).
cd "$(dirname "$0")/.." || exit 2
t0=$(date +%s.%N)
tclsh char/func.tcl -faults tests/cases/func/faults.tsv -out build/tests/func
rc=$?
t1=$(date +%s.%N)
echo "# wall $(echo "$t1 - $t0" | bc) s (target < 60 s on 2 cores)"
exit $rc
