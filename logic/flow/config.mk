LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = atalum_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(LOGIC_FLOW)/../atalum_seq.sv)
export SDC_FILE = $(LOGIC_FLOW)/atalum_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own liberty, both for repair and for the final timing
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# floorplan on the site grid (0.48 by 3.78), core over 100 um for the power ring
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# clock tree and repair
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# decap cells and fill placed after routing were not clean on this kit, so only fill cells
# go in, ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW)/fill.tcl

export OR_SEED = 42
