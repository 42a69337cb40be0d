SHELL := /bin/bash
VENV = .venv
PYTHON = $(VENV)/bin/python
# for the stamps; recursive, so that it is asked only in a recipe, once the venv exists
NGSPICE_VERSION = $(shell $(PYTHON) -c "from evelm import ngspice; print(ngspice.version())")
CELLS ?= all
# parallel runs of evelm char, the ORFS flow and the test fixtures
JOBS ?= $(shell nproc)
export JOBS

# wall and CPU time of each step, children included
export TIMEFORMAT = == %R s wall, %U s user + %S s system

.PHONY: all venv lib views bench-char fanout datasheets sheets-check test unit built twins kit-reference signoff pending study \
  block sta block-doc gatelevel noise noise-doc clean

all: lib

# the project's virtual environment, with this checkout installed editable so that edits take effect
venv: $(VENV)/installed

# A .venv copied along with the checkout still runs the first checkout's code, so it is made again here.
ifneq ($(wildcard $(VENV)/installed),)
ifneq ($(shell cat $(VENV)/installed),$(CURDIR))
$(shell rm -rf $(VENV))
endif
endif

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	echo $(CURDIR) > $@

# layout and LEF, the extracted netlists (with the kit cells that the datasheets and the fan-out bench set
# ours beside), then Liberty at every corner and the Verilog models
lib: venv
	time $(PYTHON) -m evelm.cli build $(CELLS)
	time signoff extract signoff/evelm.toml
	time signoff extract signoff/evelm.toml $(NEIGHBOURS)
	time $(PYTHON) -m evelm.cli char --corner typ,slow,fast --jobs $(JOBS)

# the committed views, after a change that moves them
views: lib
	cp build/lef/*.lef views/lef/
	mkdir -p views/cdl && cp build/cdl/evelm.cdl views/cdl/evelm.cdl
	cp build/lib/*.lib views/lib/
	cp build/verilog/evelm.v views/verilog/evelm.v

# characterisation alone, for comparing its run time run against run
bench-char: venv
	time signoff extract signoff/evelm.toml
	time $(PYTHON) -m evelm.cli char --corner typ,slow,fast --jobs $(JOBS) --out build/bench-char

# kit cells on the benches of the datasheets and of the fan-out limits
DATASHEET_KIT = sg13g2_xor2_1 sg13g2_a21o_1 sg13g2_and2_1
NEIGHBOURS = sg13g2_inv_1 $(DATASHEET_KIT)

# the pass-pin fan-out limits: sg13g2_inv_1 into 1 to 8 copies of every pass input, ngspice against
# OpenSTA at typ and slow (after make lib)
FANOUT_JSON ?= doc/datasheets/fanout.json

fanout: venv
	signoff extract signoff/evelm.toml $(NEIGHBOURS)
	time $(PYTHON) -m evelm.fanout --jobs $(JOBS) --out $(FANOUT_JSON)

unit: venv
	time $(PYTHON) -m pytest -q -rx tests --ignore=tests/gatelevel --ignore=tests/built --ignore=tests/noise

# tests that need the extracted netlists of make lib
built: venv
	time $(PYTHON) -m pytest -q -rx tests/built

# each hybrid cell beside its static twin on the comparison bench, on the extracted netlists (after make lib)
TWIN_CELLS = ev_e_x1 ev_es_x1 ev_g_x1 ev_gs_x1 ev_p_x1 ev_ps_x1 ev_s_x1 ev_ss_x1

twins: venv
	rm -rf build/twins && mkdir -p build/twins doc/study/twins
	time printf '%s\n' $(TWIN_CELLS) | xargs -P $(JOBS) -I{} sh -c '$(PYTHON) benches/compare.py --cell {} \
	  --netlist build/extracted/{}.spice --point typ --point slow --save build/twins/{}.json \
	  --dir build/twins/{} > build/twins/{}.txt'
	cp build/twins/*.json doc/study/twins/
	$(PYTHON) benches/twin_table.py doc/study/twins doc/study/twins.rst \
	  --stamp "make twins on the extracted netlists, $$(date +%F), $(NGSPICE_VERSION)"

# the kit neighbours of our cells, characterised from the kit's layout as signoff extracts it, for
# signoff's reference check against the kit's own tables. On the kit's grid alone, signoff's arcs check
# missed by up to 14% between its index values, hence --midpoints.
KIT_REFERENCE = build/kit_reference
REFERENCE_CELLS = sg13g2_inv_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_nand2_1

kit-reference: venv
	rm -rf $(KIT_REFERENCE)
	time signoff extract signoff/kit_reference.toml --to $(KIT_REFERENCE)/extracted
	time $(PYTHON) -m evelm.cli char $(REFERENCE_CELLS) --corner typ,slow,fast --midpoints --jobs $(JOBS) \
	  --netlists $(KIT_REFERENCE)/extracted --out $(KIT_REFERENCE)
	time signoff run signoff/kit_reference.toml | tee $(KIT_REFERENCE)/signoff.log; \
	tail -n 1 $(KIT_REFERENCE)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# every cell's datasheet beside its kit neighbour at typ and slow, on the extracted netlists (after make lib)
DATASHEETS ?= doc/datasheets

datasheets: venv
	time signoff extract signoff/evelm.toml $(DATASHEET_KIT)
	time $(PYTHON) -m evelm.cli datasheet all --point typ --point slow --jobs $(JOBS) --out $(DATASHEETS) \
	  --fanout $(FANOUT_JSON) \
	  --stamp "make datasheets, $$(date +%F), $(NGSPICE_VERSION)"

# in CI: the fan-out bench again, whose limits must equal the committed ones, and every datasheet, into build/
sheets-check: venv
	$(MAKE) fanout FANOUT_JSON=build/fanout/fanout.json
	$(PYTHON) -c "import sys; from evelm import fanout; fresh, kept = fanout.limits('build/fanout/fanout.json'), \
	  fanout.limits(); sys.exit(0 if fresh == kept else f'fan-out limits {fresh} differ from the committed {kept}')"
	$(MAKE) datasheets DATASHEETS=build/sheets FANOUT_JSON=build/fanout/fanout.json

signoff: venv
	mkdir -p build
	time signoff run signoff/evelm.toml | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

# circuit study: the chosen schematics and every topology tried, at typ, slow and ss -40 C 1.08 V; then
# the rails bench on the chosen schematics at tt, ss and ff, -40, 25 and 125 C, 1.08, 1.2 and 1.32 V, every
# edge checked at half the bench's step as well
STUDY = ev_e_x1 ev_g_x1 ev_p_x1 ev_s_x1 ev_es_x1 ev_gs_x1 ev_ps_x1 ev_ss_x1 ev_e_x2 ev_fa_x1
# the XORs once more into eight loads, where ev_e_x2 must beat ev_e_x1
LOADED = ev_e_x1 ev_e_x2

study: venv
	rm -rf build/study && mkdir -p build/study/loads8 doc/study
	time ( for cell in $(STUDY); do \
	  $(PYTHON) benches/compare.py --cell $$cell --save build/study/$$cell.json \
	    --dir build/study/$$cell > build/study/$$cell.txt & \
	done; \
	for cell in $(LOADED); do \
	  $(PYTHON) benches/compare.py --cell $$cell --loads 8 --dir build/study/loads8/$$cell \
	    > build/study/loads8/$$cell.txt & \
	done; \
	for netlist in benches/study/*.spice; do \
	  name=$$(basename $$netlist .spice); cell=$$(echo $$name | cut -d_ -f1-3); \
	  $(PYTHON) benches/compare.py --cell $$cell --netlist $$netlist --save build/study/$$name.json \
	    --dir build/study/$$name > build/study/$$name.txt 2>&1 & \
	done; wait )
	$(PYTHON) benches/study_tables.py build/study doc/study --stamp "make study, $$(date +%F), $(NGSPICE_VERSION)" $(STUDY)
	for cell in $(STUDY); do \
	  { echo "Generated by benches/compare.py from make study ($$(date +%F)). Do not edit."; cat build/study/$$cell.txt; } > doc/study/$$cell.txt; \
	done
	for cell in $(LOADED); do \
	  { echo "Generated by benches/compare.py --loads 8 from make study ($$(date +%F)). Do not edit."; \
	    cat build/study/loads8/$$cell.txt; } > doc/study/$${cell}_loads8.txt; \
	done
	time $(PYTHON) benches/study_rails.py --check-every-edge --jobs $(JOBS) --out build/study/rails $(STUDY)

# the adder block, RTL to GDS in ORFS on the stock ihp-sg13g2 platform; needs make lib first
BLOCK = build/block
BLOCK_RESULTS = $(BLOCK)/results/ihp-sg13g2/evelm_block/base
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# the ELM styles that evelm adder writes; u_STYLE in block/evelm_block.v
ELM_STYLES = hybrid hybrid_x1 static kit
# each adder instance of the block and the netlist it is kept as
BLOCK_ADDERS = $(foreach style,$(ELM_STYLES),u_$(style)=$(BLOCK)/src/elm_adder8_$(style).v) \
  u_yosys=$(BLOCK)/src/yosys_adder8.v u_ripple=$(BLOCK)/src/ripple_adder8.v
# OpenROAD's threads past two cost CPU on this small block and save little time: in CI on 8 cores the
# flow took 384 s of CPU with eight and 121 s with two
BLOCK_JOBS ?= 2
# the platform's cells that synthesis must not take
DONT_USE = $(shell sed -n '/^export DONT_USE_CELLS/,/^$$/p' $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk | grep -o 'sg13g2_[a-z0-9_]*')

block: venv
	rm -rf $(BLOCK)
	for style in $(ELM_STYLES) ripple; do \
	  name=$$([ $$style = ripple ] && echo ripple_adder8 || echo elm_adder8_$$style); \
	  $(PYTHON) -m evelm.cli adder --bits 8 --style $$style --out $(BLOCK)/src/$$name.v || exit 1; \
	done
	test -n "$(DONT_USE)"
	KIT_LIB=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib SDC=block/constraint.sdc DONT_USE="$(DONT_USE)" \
	  OUT=$(BLOCK)/src/yosys_adder8.v yosys -q -l $(BLOCK)/src/yosys_adder8.log -c block/yosys_adder.tcl
	time TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(BLOCK_JOBS)
	FINAL_ODB=$(BLOCK_RESULTS)/6_final.odb ADDERS="$(BLOCK_ADDERS)" \
	  openroad -exit -no_init -no_splash block/check_adder.tcl
	ls -l $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds

# the routed block in OpenSTA with our Liberty: the S7 paths and setup at typ and slow, hold at fast
STA_RUNS = typ_1p20V_25C:setup slow_1p08V_125C:setup fast_1p32V_m40C:hold

sta: venv
	time for run in $(STA_RUNS); do \
	  corner=$${run%:*}; \
	  mkdir -p $(BLOCK)/sta/$$corner; \
	  CORNER=$$corner CHECK=$${run#*:} OUT=$(BLOCK)/sta/$$corner NETLIST=$(BLOCK_RESULTS)/6_final.v \
	    SPEF=$(BLOCK_RESULTS)/6_final.spef SDC=$(BLOCK_RESULTS)/6_final.sdc \
	    LIBERTY="$(KIT_LIB)/sg13g2_stdcell_$$corner.lib views/lib/evelm_$$corner.lib" \
	    sta -no_init -exit block/sta.tcl > $(BLOCK)/sta/$$corner/sta.log 2>&1 \
	    || { cat $(BLOCK)/sta/$$corner/sta.log; exit 1; }; \
	  grep -E '^(S7|setup|hold|clock) ' $(BLOCK)/sta/$$corner/sta.log; \
	done
	$(PYTHON) benches/block_table.py --src $(BLOCK)/src --sta $(BLOCK)/sta \
	  --stamp "make block and make sta, $$(date +%F), OpenROAD $$(openroad -version | head -1 | tr -d " ")" $(BLOCK)/adders.rst
	cat $(BLOCK)/adders.rst

# the adders' table of doc/block.rst, after make block and make sta
block-doc:
	cp $(BLOCK)/adders.rst doc/block_adders.rst

# the supply-noise study of the block's adders in ngspice, on every cell's extracted netlist with the block's
# routed capacitance, then its cross-checks (after make block and make sta)
noise: venv
	time signoff extract signoff/evelm.toml sg13g2_buf_1 sg13g2_dfrbpq_1 \
	  $$(grep -oh 'sg13g2_[a-z0-9]*_[0-9]*' $(BLOCK)/src/*.v | sort -u)
	time $(PYTHON) -m evelm.cli noise adder8 --jobs $(JOBS) --out $(BLOCK)/noise \
	  --stamp "make noise, $$(date +%F), $(NGSPICE_VERSION)"
	time $(PYTHON) -m pytest -q -rx tests/noise

# the study's report and plots into doc/, after make noise
noise-doc:
	cp $(BLOCK)/noise/noise.rst doc/noise.rst
	cp $(BLOCK)/noise/noise_*.png doc/

# every operand pair on the routed netlist in Icarus, and the checks of the block's own scripts
gatelevel: venv
	time $(PYTHON) -m pytest -q -rx tests/gatelevel

test: pending unit lib built sheets-check block sta gatelevel noise kit-reference signoff

clean:
	rm -rf build $(VENV) evelm.egg-info
