# char/char.mk -- characterisation targets; include from the top Makefile:
#     include char/char.mk
# NETLIST_DIR (default cells/) selects the netlists (NAME.spice, .subckt batik__NAME);
# CHAR_N = 7 or 5 (table size), JOBS = ngspice processes (default nproc).
CHAR_N ?= 7
.PHONY: char liberty corners-report char-bench
# Characterise every cell at the two CI corners (one ngspice session per process)
char:
	tclsh char/char.tcl -n $(CHAR_N)
# Liberty into build/lib/ from the last char run
liberty: char
	tclsh char/liberty.tcl
# reports/corners.txt: one-session corner switch vs fresh loads of the kit library
corners-report:
	tclsh char/corners.tcl reports/corners.txt
# wall time on all cores and on 2 cores
char-bench:
	bash char/bench.sh $(CHAR_N)
