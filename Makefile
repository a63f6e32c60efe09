# batik -- top-level build. Plain Make variables, as ORFS platforms do.
#   make        set up, build every cell and every view into build/, then say
#               whether the committed lib/ equals them (it writes no tracked file)
#   make lib    copy the regenerated small views to lib/ (to commit them)
#   make test   everything `make` builds, then every test (tests/run)
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
BUILD     := build
CELLS     := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
# build order: biggest cells (most devices) first, so that make -j does not
# start the longest builds last
BIGFIRST  := $(shell for f in cells/*.spice; do echo "$$(grep -ci '^[xm]' $$f) $$(basename $$f .spice)"; done | sort -k1,1nr -k2 | cut -d' ' -f2)
NPROC     := $(shell nproc)
# characterisation: CHAR_POINTS points per table axis (spec/batik.tcl's char
# points: the hd neighbour's 7; 5 for a quicker look); CHAR_JOBS ngspice
# processes at once (one timing arc each, so the results do not depend on it)
CHAR_POINTS ?= $(shell tclsh spec/get.tcl char points)
CHAR_JOBS   ?= $(NPROC)
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the generator's own stages: a change to one of them rebuilds every cell
GEN_TCL   := $(filter-out batik/lef.tcl batik/pex.tcl batik/rcx.tcl,$(wildcard batik/*.tcl))
# ... and the sign-off scripts its self-check runs (batik/selfcheck.tcl)
GEN_TCL   += check/drc_magic.tcl check/lvs.sh check/lvs.tcl check/lvs_judge.tcl check/kitform.tcl
MAGS      := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/batik__$(c).mag)
GDSS      := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/batik__$(c).gds)
LIBS      := $(BUILD)/lib/batik__tt_025C_1v80.lib $(BUILD)/lib/batik__ss_100C_1v60.lib
MAKEFLAGS += --no-print-directory
# the run's start (.ci/run sets it first): tests/run holds the whole run to the
# spec's CI time limit
ifndef BATIK_T0
export BATIK_T0 := $(shell date +%s)
endif
# a failed stage leaves no half-written output behind
.DELETE_ON_ERROR:

.PHONY: generality generality-cells narrow dml-sizing
.PHONY: all setup cells views lef pex liberty verilog gds lib libcheck report datasheet dml \
        block block-hd corners corners-report func test bench vs-hd chain decoder clean ci-report
all: setup
	@$(MAKE) -j$(NPROC) cells
	@$(MAKE) views
	@$(MAKE) libcheck

# every view of every cell, into build/ (one stage after the other: Magic
# locks the .mag files it opens)
views:
	@$(MAKE) lef
	@$(MAKE) pex
	@$(MAKE) verilog
	@$(MAKE) gds

setup:
	@bash scripts/setup.sh

# --- cells: one Magic batch run per cell, in parallel
cells: $(foreach c,$(BIGFIRST),$(BUILD)/cells/$(c)/batik__$(c).mag)
define CELL_RULE
$(BUILD)/cells/$(1)/batik__$(1).mag: cells/$(1).spice $(GEN_TCL) bin/batik
	@echo "[build] $(1)"
	@t0=$$$$(date +%s); bin/batik build $$< -o $(BUILD)/cells/$(1) && echo "[built] $(1) in $$$$(( $$$$(date +%s) - t0 )) s"
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULE,$(c))))
# a cell's GDS comes with its .mag (bin/batik build writes both)
$(GDSS): %.gds: %.mag
	@test -f $@ || { echo "no $@ (bin/batik build wrote none)"; exit 1; }

# --- generality cases (tests/cases/generality/): schematics of functions the
# library does not hold, built as a new user would build them. A failed build
# is recorded (NAME.rc: exit status and seconds; NAME.log), not a failed make:
# the case stays in, scripts/generality.sh gives it a verdict and
# scripts/unmet.tcl a row of reports/unmet.tsv.
GEN_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/generality/*.spice))))
GEN_RCS   := $(foreach c,$(GEN_CASES),$(BUILD)/generality/$(c).rc)
generality-cells: $(GEN_RCS)
$(BUILD)/generality/%.rc: tests/cases/generality/%.spice $(GEN_TCL) bin/batik
	@mkdir -p $(BUILD)/generality
	@echo "[build] generality $*"
	@rm -rf $(BUILD)/generality/$*; t0=$$(date +%s); bin/batik build $< -o $(BUILD)/generality/$* >$(BUILD)/generality/$*.log 2>&1; \
	  rc=$$?; echo "$$rc $$(( $$(date +%s) - t0 ))" >$@; echo "[built] generality $* exit $$rc"
# their checks -> reports/generality.tsv (tests/test_generality.sh holds it to the build)
generality: generality-cells
	@bash scripts/generality.sh $(BUILD)/generality/check/generality.tsv
	@cp $(BUILD)/generality/check/generality.tsv reports/generality.tsv && echo "[report] reports/generality.tsv"

# --- views, each stage one Magic process over all cells (run them one after
# the other: Magic locks the .mag files it opens)
lef: $(BUILD)/lef/batik.lef
$(BUILD)/lef/batik.lef: $(MAGS) batik/lef.tcl
	@echo "[lef] $(words $(MAGS)) cells"
	@mkdir -p $(BUILD)/lef
	@BATIK_CELLS="$(abspath $(MAGS))" BATIK_OUT=$(abspath $(BUILD)/lef) $(MAGIC) batik/lef.tcl > $(BUILD)/lef/lef.log 2>&1 \
	  || { grep -h ERROR $(BUILD)/lef/lef.log; rm -f $@; exit 1; }

# extraction with R and C; char/ reads NAME.spice, so link the names
pex: $(BUILD)/pex/ok
# (after lef: both open the .mag files and Magic locks them; `make -j` would run them together)
$(BUILD)/pex/ok: $(MAGS) batik/pex.tcl batik/rcx.tcl | $(BUILD)/lef/batik.lef
	@echo "[pex] $(words $(MAGS)) cells"
	@mkdir -p $(BUILD)/pex $(BUILD)/netlists
	@BATIK_CELLS="$(abspath $(MAGS))" BATIK_OUT=$(abspath $(BUILD)/pex) $(MAGIC) batik/pex.tcl > $(BUILD)/pex/pex.log 2>&1 \
	  || { grep -h 'ERROR' $(BUILD)/pex/pex.log; exit 1; }
	@for c in $(CELLS); do ln -sf ../pex/batik__$$c.pex.spice $(BUILD)/netlists/$$c.spice; done
	@touch $@

# Liberty at the two CI corners from ngspice on the extracted netlists
liberty: $(LIBS)
# (the scripts the char and Liberty stages source, as tests/test_char.sh lists them)
CHAR_SRC  := char/char.tcl char/cells.tcl char/common.tcl char/models.tcl char/liberty.tcl
$(LIBS) &: $(BUILD)/pex/ok $(BUILD)/lef/batik.lef $(CHAR_SRC) cells/hd_neighbours.tsv
	@echo "[char] $(words $(CELLS)) cells x 2 corners"
	@NETLIST_DIR=$(abspath $(BUILD)/netlists) BATIK_LEF=$(abspath $(BUILD)/lef/batik.lef) tclsh char/char.tcl -n $(CHAR_POINTS) -jobs $(CHAR_JOBS)
	@BATIK_LEF=$(abspath $(BUILD)/lef/batik.lef) tclsh char/liberty.tcl

verilog: $(BUILD)/lib/batik.v
$(BUILD)/lib/batik.v: $(LIBS) char/verilog.tcl
	@tclsh char/verilog.tcl $@ -lib $(BUILD)/lib/batik__tt_025C_1v80.lib

# one GDS of the library (ORFS ADDITIONAL_GDS), from the cells' own GDS
gds: $(BUILD)/gds/batik.gds
$(BUILD)/gds/batik.gds: $(MAGS) batik/gds.py
	@mkdir -p $(BUILD)/gds
	@klayout -b -r batik/gds.py -rd out=$(abspath $@) -rd cells="$(abspath $(GDSS))" > $(BUILD)/gds/gds.log 2>&1 \
	  || { grep -h GDSERROR $(BUILD)/gds/gds.log; rm -f $@; exit 1; }
	@echo "[gds] $@"

# the small committed views: lib/ equals what this target regenerates
lib: $(BUILD)/lef/batik.lef $(LIBS) $(BUILD)/lib/batik.v
	@mkdir -p lib
	@cp $(BUILD)/lef/batik.lef $(LIBS) $(BUILD)/lib/batik.v lib/
	@echo "[lib] lib/batik.lef lib/batik.v lib/batik__*.lib"

# does the committed lib/ equal the views just built? tests/test_lib.sh's
# verdicts; says so, changes nothing
libcheck:
	@bash tests/test_lib.sh | sed 's/^/[lib] /'
	@echo "[views] LEF build/lef/batik.lef, Liberty build/lib/batik__{tt_025C_1v80,ss_100C_1v60}.lib, Verilog build/lib/batik.v, GDS build/gds/batik.gds"

# --- reports
report:
	@tclsh scripts/report.tcl > reports/cells.tsv.new && mv reports/cells.tsv.new reports/cells.tsv
	@tclsh scripts/unmet.tcl reports/cells.tsv > reports/unmet.tsv.new && mv reports/unmet.tsv.new reports/unmet.tsv
	@tclsh scripts/width.tcl > reports/width.tsv.new && mv reports/width.tsv.new reports/width.tsv
	@echo "reports/cells.tsv, reports/unmet.tsv, reports/width.tsv: written by \`make report\` (scripts/report.tcl, unmet.tcl, width.tcl) at $$(bash scripts/rev.sh), $$(date -u +%Y-%m-%dT%H:%MZ)" > reports/report_run.txt
	@echo "[report] reports/cells.tsv, reports/unmet.tsv, reports/width.tsv (reports/report_run.txt: the run)"

datasheet: $(BUILD)/lef/batik.lef $(LIBS)
	@tclsh scripts/datasheet.tcl -lib $(BUILD)/lib/batik__tt_025C_1v80.lib -lef $(BUILD)/lef/batik.lef -cells $(BUILD)/cells

dml: $(BUILD)/pex/ok
	@tclsh char/dml.tcl -netlists $(abspath $(BUILD)/netlists)

# the routed block (flow/run.sh writes only build/block/), then its report to
# reports/ (copied also when a step failed: the report says which; make fails)
block: $(BUILD)/lef/batik.lef $(LIBS) $(BUILD)/gds/batik.gds
	@bash flow/run.sh batik; rc=$$?; cp $(BUILD)/block/block.md reports/block.md && echo "[block] reports/block.md"; exit $$rc
block-hd:
	@bash flow/run.sh hd; rc=$$?; cp $(BUILD)/block/block_hd.md reports/block_hd.md && echo "[block] reports/block_hd.md"; exit $$rc

# every corner the hd library ships a Liberty for -> build/corners/ (not in CI),
# CORNER_JOBS corners at a time; verdicts and wall time -> reports/corners_all.txt
CORNER_JOBS ?= $(NPROC)
corners: $(BUILD)/pex/ok $(BUILD)/lef/batik.lef
	@tclsh char/corners_all.tcl -jobs $(CORNER_JOBS) -report reports/corners_all.txt

# reports/corners.txt: the one-session corner switch vs fresh loads of the kit library
corners-report:
	@tclsh char/corners.tcl reports/corners.txt

# the DML sizing study: each topology's evaluating width swept, each point
# built, extracted and simulated -> reports/dml_sizing.tsv (char/dml_sizing.sh)
dml-sizing: $(BUILD)/pex/ok
	@bash char/dml_sizing.sh reports/dml_sizing.tsv

# dmlnand2b_1 on 0.36 um nFETs beside its 0.42 um version -> reports/narrow.md
narrow: $(BUILD)/pex/ok
	@bash char/narrow.sh reports/narrow.md

func: $(BUILD)/pex/ok
	@NETLIST_DIR=$(abspath $(BUILD)/netlists) tclsh char/func.tcl -faults tests/cases/func/faults.tsv

# --- tests: build everything first (in parallel), then run every test file
# (the committed lib/ is left alone: tests/test_lib.sh compares it with build/)
# Each stage prints one line "stage NAME ok|FAIL Ns" (scripts/stage.sh), its
# output in build/logs/NAME.log; tests/run prints one line per test file.
test: setup
	@scripts/stage.sh cells $(MAKE) -j$(NPROC) cells generality-cells
	@scripts/stage.sh lef $(MAKE) lef
	@scripts/stage.sh pex $(MAKE) pex
	@scripts/stage.sh char $(MAKE) verilog
	@scripts/stage.sh gds $(MAKE) gds
	@NETLIST_DIR=$(abspath $(BUILD)/netlists) BATIK_LEF=$(abspath $(BUILD)/lef/batik.lef) tests/run

# ordering time per cell; characterisation wall time on all cores and on 2
# cores (the extracted netlists, as make test uses them) -> reports/char_bench.txt;
# then the static cells of bench/vs_hd.tsv beside their hd neighbours, both
# extracted from GDS and simulated the same way -> reports/vs_hd.tsv (vs-hd alone:
# make vs-hd; then make report for reports/unmet.tsv)
VSHD_CELLS := $(shell awk -F'\t' '!/^\#/ && $$1 != "cell" && NF {print $$1}' bench/vs_hd.tsv)
VSHD_GDS   := $(foreach c,$(VSHD_CELLS),$(BUILD)/cells/$(c)/batik__$(c).gds)
bench: $(BUILD)/pex/ok $(VSHD_GDS)
	@tclsh bench/order_bench.tcl reports/order_bench.txt
	@NETLIST_DIR=$(abspath $(BUILD)/netlists) bash char/bench.sh $(CHAR_POINTS) reports/char_bench.txt
	@bash bench/build_bench.sh reports/build_bench.txt
	@tclsh bench/vs_hd.tcl -out reports/vs_hd.tsv
vs-hd: $(VSHD_GDS)
	@tclsh bench/vs_hd.tcl -out reports/vs_hd.tsv

# issue 9: the 20-gate DML NAND-NOR chain and the 3-to-8 decoder, placed,
# routed, extracted and simulated across VDD -> reports/chain.md, reports/decoder.md
# (bench/run.tcl, bench/report.tcl; plots in build/bench/NAME/). Needs `make` first.
chain decoder:
	@t0=$$(date +%s); tclsh bench/run.tcl -benches $@ -tag full && \
	  tclsh bench/report.tcl $@ -tag full -time $$(( $$(date +%s) - t0 ))

clean:
	rm -rf $(BUILD)

# reports/ci.md from .ci/run logs: CI8 (this machine) and CI2 (taskset -c 0,1)
CI8 ?= build/ci.log
CI2 ?=
ci-report:
	@python3 scripts/ci_report.py $(CI8) $(CI2) build/tests > reports/ci.md.new && mv reports/ci.md.new reports/ci.md
	@echo "[report] reports/ci.md"
