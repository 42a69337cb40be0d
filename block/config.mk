REPOSITORY := $(abspath $(dir $(DESIGN_CONFIG))/..)
ROW_CELLS = ev_e_x1 ev_e_x2 ev_g_x1 ev_p_x1 ev_s_x1

export DESIGN_NAME = evelm_block
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(REPOSITORY)/build/block

export VERILOG_FILES = $(REPOSITORY)/block/evelm_block.v $(REPOSITORY)/build/block/src/elm_adder8_hybrid.v
export SDC_FILE = $(REPOSITORY)/block/constraint.sdc

# our cells
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(REPOSITORY)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(REPOSITORY)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(REPOSITORY)/views/lib/evelm_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/views/lib/evelm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPOSITORY)/views/lib/evelm_slow_1p08V_125C.lib

# Timed and repaired at slow and typ: our cells have no fast Liberty yet.
export CORNERS = slow typ

# Only the adder uses our cells, and it keeps them as generated.
export DONT_USE_CELLS += $(ROW_CELLS)
export POST_SYNTH_TCL = $(REPOSITORY)/block/keep_adder.tcl

# floorplan
# The power ring wants a core of 100 um or more, 20 um inside the die: 100.8 by 102.06 um (27 rows),
# its corners on the row and track grids.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(REPOSITORY)/block/tracks.tcl
export FASTROUTE_TCL = $(REPOSITORY)/block/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
