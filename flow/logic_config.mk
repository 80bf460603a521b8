# ORFS settings shared by the column's logic blocks. flow/NAME_config.mk sets the design and includes
# this file, and flow/NAME.sdc holds its constraints.
LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_BLOCK := $(patsubst %_config.mk,%,$(notdir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(LOGIC_FLOW_DIR)/$(LOGIC_BLOCK).sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, as in the gate netlists of the transistor benches
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
# hold repaired with 0.1 ns to spare over the flow's own estimate
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, which cuts the routing time
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
