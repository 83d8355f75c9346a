# cr_engine on the kit's own ORFS platform ($FLOW_HOME/platforms/ihp-sg13g2, the kit's standard
# cells), for comparison with flow/bigblock/config.mk: the same RTL and SDC, the same core
# utilisation and placement density; the platform's own core margin, PDN and cells.
# clusterring/flow/bigblock.py runs it with WORK_HOME=build/flow/bigblock/kit.
DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SRC_DIR := $(abspath $(DESIGN_DIR)/../bigblock)

export DESIGN_NAME = cr_engine
export DESIGN_NICKNAME = cr_engine
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SRC_DIR)/cr_engine.v
export SDC_FILE = $(SRC_DIR)/constraint.sdc

export CORE_UTILIZATION = 45

export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# the detailed router's seed, fixed (clusterring/flow/run.py OR_SEED)
export OR_SEED = 42
