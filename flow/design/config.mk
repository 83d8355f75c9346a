# cr_readout on the clusterring platform. clusterring/flow/run.py calls the ORFS Makefile with
# DESIGN_CONFIG=<this file>, PLATFORM_DIR=build/flow/platform and WORK_HOME=build/flow/orfs.
DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cr_readout
export DESIGN_NICKNAME = cr_readout
export PLATFORM = clusterring

export VERILOG_FILES = $(DESIGN_DIR)/cr_readout.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/pre_floorplan.tcl

# Die and core on multiples of the site (x 0.48) and the row (y 7.98; 19 tracks of 0.42):
# initialize_floorplan snaps the core to them. The margins are the platform's CORE_MARGIN (one row
# below and above, 16 sites left and right), which holds the Metal4/Metal5 core ring.
export DIE_AREA = 0 0 105.60 95.76
export CORE_AREA = 7.68 7.98 97.92 87.78

# TAP_DISTANCE, CORE_MARGIN (unused: the areas above), PLACE_DENSITY and FILL_CONFIG are the
# platform's defaults (flow/platform/config.mk)
export TNS_END_PERCENT = 100

# the detailed router's seed, fixed (clusterring/flow/run.py OR_SEED)
export OR_SEED = 42
