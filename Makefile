# batik -- top-level build. Plain Make variables, as ORFS platforms do.
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
BUILD     := build
CELLS     := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
NPROC     := $(shell nproc)
MAKEFLAGS += --no-print-directory

.PHONY: all setup cells report test bench clean
all: setup
	@$(MAKE) -j$(NPROC) cells
	@$(MAKE) report

# Installs what a fresh machine lacks (Debian packages only).
setup:
	@bash scripts/setup.sh

# One Magic batch run per cell, in parallel: build/cells/NAME/NAME.{mag,gds}
cells: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/ok)
$(BUILD)/cells/%/ok: cells/%.spice $(wildcard batik/*.tcl) bin/batik
	@echo "[build] $*"
	@bin/batik build $< -o $(BUILD)/cells/$* && touch $@

# reports/cells.tsv: one row per cell with measured figures.
report:
	@tclsh scripts/report.tcl > reports/cells.tsv.new && mv reports/cells.tsv.new reports/cells.tsv
	@echo "[report] reports/cells.tsv"

test:
	@tests/run

bench:
	@tclsh bench/order_bench.tcl

clean:
	rm -rf $(BUILD)
