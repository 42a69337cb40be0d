REPOSITORY := $(abspath $(dir $(DESIGN_CONFIG))/..)
ROW_CELLS = ev_e_x1 ev_e_x2 ev_g_x1 ev_p_x1 ev_s_x1 ev_es_x1 ev_gs_x1 ev_ps_x1 ev_ss_x1 ev_fa_x1
# the adders of the block, each written into build/block/src by make block
ADDERS = elm_adder8_hybrid elm_adder8_hybrid_x1 elm_adder8_static elm_adder8_kit yosys_adder8 ripple_adder8

export DESIGN_NAME = evelm_block
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(REPOSITORY)/build/block

export VERILOG_FILES = $(REPOSITORY)/block/evelm_block.v $(foreach adder,$(ADDERS),$(WORK_HOME)/src/$(adder).v)
export SDC_FILE = $(REPOSITORY)/block/constraint.sdc

# our cells
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(REPOSITORY)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(REPOSITORY)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(REPOSITORY)/views/lib/evelm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPOSITORY)/views/lib/evelm_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(REPOSITORY)/views/lib/evelm_fast_1p32V_m40C.lib

# timed and repaired at every corner, so hold holds at fast
export CORNERS = slow typ fast

# Only the adders use our cells, and they keep every cell as written.
export DONT_USE_CELLS += $(ROW_CELLS)
export EVELM_KEEP = u_hybrid u_hybrid_x1 u_static u_kit u_yosys u_ripple
export POST_SYNTH_TCL = $(REPOSITORY)/views/tcl/evelm_keep.tcl

# floorplan
# The power ring needs 16.5 um of die around the core. Six adders and 151 registers take about half of a
# core of 151.68 by 151.2 um (40 rows), its corners on the row and track grids.
export DIE_AREA = 0 0 192.0 196.56
export CORE_AREA = 20.16 22.68 171.84 173.88
export MAKE_TRACKS = $(REPOSITORY)/block/tracks.tcl
export FASTROUTE_TCL = $(REPOSITORY)/block/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too: buffers every 40 um keep its root within it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
