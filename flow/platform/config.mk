# clusterring ORFS platform (template). clusterring/flow/platform.py copies this folder to
# build/flow/platform/ together with the library views, our GDS, the tapless CDL and the few
# kit technology files (tech LEF, KLayout tech and layer map, RC values), and the flow is run
# with PLATFORM_DIR pointing there. Only clusterring cells (cr_*) are named here.
export PROCESS = ihp-sg13g2

# --- technology and library -----------------------------------------------------
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/clusterring.lef
# a design with other cells (the chip's IO pads and ring macros) adds their Liberty here
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/clusterring_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/clusterring_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/clusterring.gds
# the tapless form: logic cells have NW and SUB pins, tied by cr_tap (see clusterring/flow/signoff.py)
export CDL_FILE = $(PLATFORM_DIR)/cdl/clusterring.cdl

# every cell in the Liberty is ours; tap, fills and the antenna diode carry dont_use there
# already. The diode is not for synthesis: repair_antennas (global and detailed routing) finds
# it by its LEF class, CORE ANTENNACELL, and its pin's ANTENNADIFFAREA, against the kit's
# antenna rules in the tech LEF (ANTENNAAREARATIO, ANTENNADIFFAREARATIO per layer)
export DONT_USE_CELLS += cr_tap cr_fill_1 cr_fill_2 cr_fill_4 cr_antenna
export FILL_CELLS = cr_fill_1 cr_fill_2 cr_fill_4

# --- synthesis --------------------------------------------------------------------
export TIEHI_CELL_AND_PORT = cr_tiehi L_HI
export TIELO_CELL_AND_PORT = cr_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = cr_buf_1 A X
export ABC_DRIVER_CELL = cr_buf_4
export ABC_LOAD_IN_FF = 6.0
# no latch or clock-gate cells in the library: LATCH_MAP_FILE and CLKGATE_MAP_FILE stay unset
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

export MATCH_CELL_FOOTPRINT = 0

# --- floorplan --------------------------------------------------------------------
export PLACE_SITE = clusterring_site
# With CORE_UTILIZATION, the margin between core and die, {bottom top left right}: one row
# (7.98 um, 19 tracks of 0.42 um) below and above, 16 sites (7.68 um, 0.48 um each) left and
# right. Whole rows and sites keep the core origin on both track grids (make_tracks.tcl), and
# 7.68 um holds the Metal4/Metal5 core ring of pdn.tcl: 1.0 um offset from the core, two
# 2.0 um rings 1.0 um apart, 6.0 um in all (ORFS's 1 um default fails with PDN-0351).
export CORE_MARGIN ?= 7.98 7.98 7.68 7.68
# No transistor more than 20 um from a tie (LU.a, LU.b). tapcell.tcl puts cr_tap at both row
# ends and every 2 x TAP_DISTANCE um along a row, staggered by TAP_DISTANCE between rows;
# rows share their rails and so their ties, so along a rail a tie stands every TAP_DISTANCE
# um. A transistor's distance to the nearest tie on its rail is then at most half of that
# plus the width of the widest cell (counted whole; cr_dfrbp_1) across, and its band's far
# edge (3.0 um for the pmos band) up: 18 um measured at most 14.1 um on cr_readout
# (clusterring/flow/signoff.py tap_distances), 20 um would leave no room for the cells' widths.
export TAP_DISTANCE ?= 18
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# --- place and route --------------------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# --- metal fill (USE_FILL=1 at 6_1_fill) ------------------------------------------
# our density-fill rules: filler squares on Metal1..Metal5 and TopMetal1/2 on the kit's filler
# datatype (22), within the kit's filler width and space rules (M1Fil.a1, MFil.a2, M1Fil.b,
# MFil.c; TM1Fil.a, .a1, .b, .c); tests/test_platform.py holds them to the kit's deck. On
# cr_readout they bring every metal layer inside the kit's density bounds (README.md).
export FILL_CONFIG ?= $(PLATFORM_DIR)/fill.json

# --- KLayout merge, RC ------------------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
# the flow's own DRC target is a minimal deck, not sign-off: sign-off is clusterring/flow/signoff.py
export KLAYOUT_DRC_FILE =
