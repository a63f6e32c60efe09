# flow/config.mk -- OpenROAD-flow-scripts design config of batik's test block
# (sky130hd platform). Run through flow/run.sh, or by hand:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk \
#        WORK_HOME=build/block NUM_CORES=$(nproc) \
#        BATIK_LEF=... BATIK_LIB=... BATIK_GDS=...
#
# BATIK_VARIANT=batik (default): flow/block.v, every batik row cell; needs
#   BATIK_LEF  LEF file(s) of the batik cells           -> ADDITIONAL_LEFS
#   BATIK_LIB  Liberty (tt_025C_1v80) of the batik cells -> ADDITIONAL_LIBS
#   BATIK_GDS  GDS file(s) of the batik cells           -> ADDITIONAL_GDS
# BATIK_NETLIST overrides the netlist (e.g. a preview from gen_block.tcl -subst).
# BATIK_VARIANT=hd: flow/block_hd.v, the same logic in sky130_fd_sc_hd cells
#   only (smoke test of the pipeline, no batik view needed).
BATIK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
# the project's promised numbers: block.sdc sources this file (ORFS copies the
# SDC into its results directory, so the path travels in the environment)
export BATIK_SPEC ?= $(abspath $(BATIK_FLOW)/../spec/batik.tcl)
BATIK_SPEC_GET := tclsh $(dir $(BATIK_SPEC))get.tcl
# ORFS's only seed (detailed_route -or_seed, scripts/detail_route.tcl)
export OR_SEED := $(shell $(BATIK_SPEC_GET) seeds orfs)
ifeq ($(strip $(OR_SEED)),)
  $(error flow/config.mk: no seeds orfs in $(BATIK_SPEC))
endif
# ORFS greps "-period N" out of SDC_FILE for Yosys/ABC; block.sdc's period is
# [spec ...], so give it the number (Yosys does not run here: the netlist is copied)
export ABC_CLOCK_PERIOD_IN_PS := $(shell $(BATIK_SPEC_GET) sdc clock_period)

export DESIGN_NAME     = batik_pcu
export DESIGN_NICKNAME = batik_pcu
export PLATFORM        = sky130hd
export BATIK_VARIANT  ?= batik
export FLOW_VARIANT    = $(BATIK_VARIANT)

ifeq ($(BATIK_VARIANT),batik)
  export BATIK_NETLIST ?= $(BATIK_FLOW)/block.v
  export ADDITIONAL_LEFS += $(BATIK_LEF)
  export ADDITIONAL_LIBS += $(BATIK_LIB)
  export ADDITIONAL_GDS  += $(BATIK_GDS)
else
  export BATIK_NETLIST ?= $(BATIK_FLOW)/block_hd.v
endif

# The netlist is already structural: Yosys does not run at all
# (SYNTH_NETLIST_FILES is copied to 1_2_yosys.v), so no batik cell can be
# re-mapped. flow/keep.tcl then marks every netlist instance dont_touch
# before floorplan, so that remove_buffers / repair_design / repair_timing
# cannot remove, resize or swap them (buffers may still be added on nets).
export VERILOG_FILES       = $(BATIK_NETLIST)
export SYNTH_NETLIST_FILES = $(BATIK_NETLIST)
export SDC_FILE            = $(BATIK_FLOW)/block.sdc
export PRE_FLOORPLAN_TCL   = $(BATIK_FLOW)/keep.tcl

# The merged GDS writes each DEF pin as drawn metal as well as pin purpose
# (the kit's LEF/DEF layer map: met3 PIN -> 70/20 and 70/16). The platform's
# .lyt map gives the pin purpose only, so an IO pin the router counted as
# metal was missing from the mask layers (a met3 stub of 0.13 um2 at the die
# edge, KLayout m3.6 min area; ORFS issue 1294 reports the same).
export GDS_LAYER_MAP = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/klayout/tech/sky130A.map

export CORE_UTILIZATION ?= 40
export PLACE_DENSITY    ?= 0.60
export TNS_END_PERCENT   = 100
export EQUIVALENCE_CHECK = 0
# A block of ~150 cells: plain wirelength-driven global placement is enough
# (the timing- and routability-driven loops cost minutes of thread spinning).
export GPL_TIMING_DRIVEN     ?= 0
export GPL_ROUTABILITY_DRIVEN ?= 0
