# bench/config.mk -- OpenROAD-flow-scripts config of one benchmark circuit of
# issue 9 (sky130hd platform), run by bench/pnr.sh:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=bench/config.mk WORK_HOME=... \
#        BENCH_TOP=chain_dml BENCH_NETLIST=x.v BENCH_LEF=... BENCH_LIB=... BENCH_GDS=...
# As flow/config.mk: the structural netlist is copied (no Yosys), and every
# instance is dont_touch (bench/keep.tcl, which also keeps every signal net
# from buffering, so the routed circuit is the one bench/gen.tcl wrote).
BENCH_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
# ORFS's only seed (detailed_route -or_seed), from spec/batik.tcl (seeds orfs)
export OR_SEED := $(shell tclsh $(BENCH_DIR)/../spec/get.tcl seeds orfs)
ifeq ($(strip $(OR_SEED)),)
  $(error bench/config.mk: no seeds orfs in spec/batik.tcl)
endif

export DESIGN_NAME     = $(BENCH_TOP)
export DESIGN_NICKNAME = bench
export PLATFORM        = sky130hd
export FLOW_VARIANT    = $(BENCH_TOP)

export ADDITIONAL_LEFS += $(BENCH_LEF)
export ADDITIONAL_LIBS += $(BENCH_LIB)
export ADDITIONAL_GDS  += $(BENCH_GDS)

export VERILOG_FILES       = $(BENCH_NETLIST)
export SYNTH_NETLIST_FILES = $(BENCH_NETLIST)
export SDC_FILE            = $(BENCH_DIR)/bench.sdc
export PRE_FLOORPLAN_TCL   = $(BENCH_DIR)/keep.tcl

# a few tens of cells: a fixed small die that still holds the platform's PDN
export DIE_AREA  ?= 0 0 46 46.24
export CORE_AREA ?= 2.76 2.72 43.24 43.52
export PLACE_DENSITY ?= 0.60
export TNS_END_PERCENT   = 100
export EQUIVALENCE_CHECK = 0
export GPL_TIMING_DRIVEN     ?= 0
export GPL_ROUTABILITY_DRIVEN ?= 0
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1
