# cr_engine, the big block, on the clusterring platform. clusterring/flow/bigblock.py calls the
# ORFS Makefile with DESIGN_CONFIG=<this file>, PLATFORM_DIR=build/flow/bigblock/platform (its
# own copy of the platform) and WORK_HOME=build/flow/bigblock/orfs.
# flow/bigblock_kit/config.mk runs the same RTL and SDC on the kit's own ORFS platform with the
# same utilisation and placement density, for the comparison in reports/bigblock.md.
DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cr_engine
export DESIGN_NICKNAME = cr_engine
export PLATFORM = clusterring

export VERILOG_FILES = $(DESIGN_DIR)/cr_engine.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# core area from the synthesised cell area (the same on both platforms); CORE_MARGIN (holding
# the Metal4/Metal5 core ring), TAP_DISTANCE and FILL_CONFIG are the platform's defaults
# (flow/platform/config.mk)
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# the detailed router's seed, fixed (clusterring/flow/run.py OR_SEED)
export OR_SEED = 42
