EVELM = $(abspath $(dir $(DESIGN_CONFIG))/../../..)
EVELM_CELLS = ev_e_x1 ev_e_x2 ev_g_x1 ev_p_x1 ev_s_x1 ev_es_x1 ev_gs_x1 ev_ps_x1 ev_ss_x1 ev_fa_x1

export DESIGN_NAME = keep4
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(EVELM)/build/keep4

export VERILOG_FILES = $(EVELM)/tests/cases/keep4/keep4.v $(EVELM)/tests/cases/keep4/elm_adder4_hybrid.v
export SDC_FILE = $(EVELM)/tests/cases/keep4/constraint.sdc

# evelm
export ADDITIONAL_LEFS = $(foreach cell,$(EVELM_CELLS),$(EVELM)/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(EVELM_CELLS),$(EVELM)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(EVELM)/views/lib/evelm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(EVELM)/views/lib/evelm_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(EVELM)/views/lib/evelm_fast_1p32V_m40C.lib
export CORNERS = slow typ fast
export DONT_USE_CELLS += ev_*
export EVELM_KEEP = u_add
export POST_SYNTH_TCL = $(EVELM)/views/tcl/evelm_keep.tcl

# floorplan
# The platform's power straps need a core of 53.6 um or more each way, and its ring 16.5 um beyond the core.
export DIE_AREA = 0 0 88.32 94.5
export CORE_AREA = 17.28 18.9 71.04 75.6
