PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = dsm_seq
export DESIGN_NICKNAME = dsm_seq
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# synthesis
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dsm_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/dsm_seq.sdc
export SEQUENCER_SDC = $(PROJECT_ROOT)/rtl/dsm_seq.sdc
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/floorplan.tcl

# repair at both corners with the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform grid rings the core at 4.5 um with two 5 um rings 2 um apart, so every side keeps 17.5 um.
# Its TopMetal straps need a core of more than 53.6 um each way (PDN-0185), so the core is 120 sites by 15 rows.
export DIE_AREA = 0 0 93.12 94.5
export CORE_AREA = 17.76 18.9 75.36 75.6
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fillers go in before detailed routing, where they route clean. Decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export OR_SEED = 1
export NUM_CORES = 2
