# evelm

evelm is a small standard-cell library for IHP SG13G2 that carries the hybrid-logic cells of the ELM adder (E, G, P and S) and their static CMOS twins into 3.78 um rows that abut sg13g2_stdcell. Every cell is drawn by its own Python generator with gdstk, from a row template read out of the kit and a rule table tied to the kit's DRC deck.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT`, the flow under `$FLOW_HOME` and the tools below on `PATH`, two commands build and test everything:

```
make          # set-up, then every cell's layout, the extracted netlists, Liberty and Verilog under build/
make test     # unit tests, the library, the block and its tests, and signoff run
```

`make` first creates the project's virtual environment in `.venv` when it is missing (or when pyproject.toml has changed), with this checkout installed editable, so an edit to the package takes effect without a reinstall. Every target runs the package with `.venv/bin/python`, and so do the bench and fault commands in signoff/evelm.toml, so nothing has to be activated. `JOBS` sets how many runs go side by side in `evelm char`, the other ngspice benches and the test fixtures (default: the core count, for example `make test JOBS=2`), and `BLOCK_JOBS` the ORFS flow's threads (default 2). `bash .ci/run` runs `make venv` and `make test`, as CI does.

The long steps took these times in CI on a clean clone of b321f91 (2026-12-24, 8 cores; CPU is user plus system):

| step | wall | CPU |
|---|---|---|
| `make venv` | 0.4 min | 0.3 min |
| unit tests | 2.4 min | 6.2 min |
| `make lib` (characterisation at three corners nearly all of it) | 2.5 min | 14.4 min |
| `make sheets-check` (fan-out limits and datasheets) | 0.9 min | 3.2 min |
| `make block`, `sta` and `gatelevel` | 2.1 min | 2.6 min |
| `make noise` | 3.3 min | 24.7 min |
| `make kit-reference` | 1.6 min | 9.9 min |
| `signoff run` | 3.7 min | 26.5 min |
| `make test` in all | 17.0 min | 87.9 min |

The evelm command is `.venv/bin/evelm` (or `.venv/bin/python -m evelm.cli`), since the venv is never activated and so is not on PATH. It runs from the project's root, where its defaults find build/, views/ and signoff/, and `evelm char`, `datasheet` and `noise` stop with a message when started elsewhere. A copy of a checkout, .venv and all, would still run the first checkout's package, so there evelm names the checkout whose code it is and stops, and `make venv` in the copy makes a venv of its own. `--out -` means standard output for the commands that write one file (`evelm adder`, `python -m evelm.fanout`), and commands that write a folder refuse it. An output that is a symlink is written through to its target, and a FIFO or a device such as /dev/stdout is written in place (appended, so a shell's `>>` keeps what it held). Regular files are written whole or not at all. SIGINT or SIGTERM ends a command and its ngspice runs within seconds and leaves no partial output. `evelm char` prints a line as each corner starts and as it ends, with its run time.

`make` (the target `lib`) runs `evelm build all`, which writes build/gds, build/cdl and build/lef for every cell that has a generator, and the CDL library build/cdl/evelm.cdl (the four hybrid cells ev_e_x1, ev_g_x1, ev_p_x1 and ev_s_x1, their static twins ev_es_x1, ev_gs_x1, ev_ps_x1 and ev_ss_x1, ev_e_x2 and the full adder ev_fa_x1, the whole first release). It then runs `signoff extract` into build/extracted and `evelm char --corner typ,slow,fast`, which writes build/lib/evelm_typ_1p20V_25C.lib, build/lib/evelm_slow_1p08V_125C.lib, build/lib/evelm_fast_1p32V_m40C.lib and build/verilog/evelm.v (doc/characterisation.rst). `evelm build ev_s_x1` builds one cell, and two builds of a cell give the same bytes (the GDS header carries a fixed time). `evelm char CELL...` with fewer than every drawn cell writes under build/subset/, so it never replaces the library's Liberty. `make views` copies the built LEF, CDL library, Liberty and Verilog into views/ after a change, because signoff's rebuilt check holds the two equal. `make bench-char` prints characterisation's run time per corner, for comparing one run with another. `make built` runs the tests that need those extracted netlists (tests/built). `make twins` sets every hybrid cell beside its static twin on the comparison bench from the extracted netlists and writes doc/study/twins.rst. `make study` reruns the circuit study of doc/cells.rst and runs the rails bench on every chosen schematic at all 27 corner, supply and temperature points of the rails rows. `make fanout` (after `make lib`) measures the pass-pin fan-out limits below and writes doc/datasheets/fanout.json.

Every signal pin in the LEF carries its antenna areas as measured on the drawn layout, in the kit's form: ANTENNAGATEAREA for the gate poly over Activ that its Metal1 reaches, and ANTENNADIFFAREA for the diffusion it reaches through a contact, so a pass input has a diffusion area as well. Measured the same way, the kit's own cells give the figures of the kit's LEF on every Metal1 pin (tests/test_lef.py). The Liberty files carry the kit's library defaults and wire loads of their corner and one footprint per function (Characterisation, section "Library header and footprints"), and the CDL library holds every cell's schematic once, on the LEF's port order, with the kit's *.PININFO lines.

`evelm adder --bits 8 --style hybrid` writes the structural Verilog of the ELM adder we recommend (`--style` also takes hybrid_x1, static, kit and ripple), at any width that is a power of two from 2 to 64 (1 to 64 for the ripple adder). `make block` (after `make lib`) takes evelm_block through ORFS into build/block. The block holds six 8-bit adders between their own registers: the four ELM styles, the ripple of ev_fa_x1 with carry-in, and `a + b` mapped by Yosys and ABC into the kit's cells (block/yosys_adder.tcl). `make sta` reports each adder's S7 paths and setup slack in OpenSTA at typ and slow and writes the adders' table (`make block-doc` copies it into doc/block_adders.rst), and `make gatelevel` runs every operand pair through every adder on the routed netlist in Icarus through cocotb (doc/block.rst). `make noise` runs the supply-noise study on the routed block: `evelm noise adder8` builds one ngspice deck for each adder and corner from the cells' extracted netlists and the block's SPEF, behind 0.5 ohm and 1 nH a rail, measures the adder's own share of the supply current with 0 V ammeters on its taps and operand branches beside the total, runs each sequence deck again without the adder's cells, and writes build/block/noise/noise.rst with its waveform and spectrum plots (`make noise-doc` copies them into doc/noise.rst), then tests/noise runs the study's cross-checks. `make kit-reference` characterises the kit neighbours sg13g2_inv_1, xor2_1, and2_1, a21o_1 and nand2_1 from the kit's extracted layout at typ, slow and fast and runs signoff/kit_reference.toml, whose reference check holds our characterisation to the kit's own tables (doc/characterisation.rst). `make sheets-check` measures the pass-pin fan-out limits again into build/, fails if they differ from the committed ones, and writes every datasheet into build/sheets. `make test` runs them all, in the order pending, unit, lib, built, sheets-check, block, sta, gatelevel, noise, kit-reference and signoff.

## Pass pins in synthesis

A pass input reaches a transistor's source or drain, so it loads its driver with the node behind the transmission gate. `make fanout` drives 1, 2, 4 and 8 copies of every pass input from one sg13g2_inv_1, with the other inputs at the slowest state of each edge (tied to the rails) and four sg13g2_inv_1 on every copy's output, and compares the delay from the driver's input to the slowest copy in ngspice on the extracted netlists with OpenSTA on our Liberty and the kit's. In ngspice the copies of a count are one instance with m set to the count, into one sg13g2_inv_1 at m four times the count, which is the same circuit at a fraction of the cost (tests/test_fanout.py holds it to separate copies). OpenSTA's NLDM model reads a gate driving gates some way slow even on the kit's own cells, so the same driver, counts and loads also drive sg13g2_xor2_1 A and B and sg13g2_and2_1 A as the reference, at every count from 1 to 8. A pass pin fails at a count where, on either edge at typ or slow, OpenSTA reads it more than 10 points slower than the slowest reference input at that count, or more than 5% faster than ngspice (an optimistic delay is the hazard for setup). The limit is the count just below the first that fails, found by bisection between the counts tried, and 8 means that no count up to 8 failed. The limits cover a pass pin's own driver. A pass input held by a real gate while another pin of the cell switches slows that pin's arcs beyond the Liberty (Characterisation, section "Arcs, power, leakage and capacitance").

| cell | pass input | limit | at one copy, typ (pin against slowest kit input, rise and fall) | first failure |
|---|---|---|---|---|
| ev_e_x1 | PS | 8 | +14.1% against +12.5%, +1.9% against +18.9% | none up to 8 |
| ev_e_x1 | G | 8 | +10.4% against +12.5%, +16.4% against +18.9% | none up to 8 |
| ev_e_x2 | PS | 1 | +19.0% against +12.5%, -1.8% against +18.9% | 2 copies, rise at typ: +34.2% against +18.6% (sg13g2_xor2_1 A) |
| ev_e_x2 | G | 2 | +14.5% against +12.5%, +20.0% against +18.9% | 3 copies, rise at typ: +35.5% against +25.0% (sg13g2_xor2_1 A) |
| ev_p_x1 | P | 8 | +9.0% against +12.5%, +9.6% against +18.9% | none up to 8 |
| ev_s_x1 | PS | 8 | +6.0% against +12.5%, +16.5% against +18.9% | none up to 8 |

These are the figures of `make fanout` of 2026-12-23 (ngspice-45, OpenSTA 3.1.0), which doc/datasheets/fanout.json holds at every count and corner with the reference inputs' own. The kit's inputs read 8.9% to 31.1% slow in OpenSTA at typ, sg13g2_xor2_1 A the most. ev_e_x2 PS also reads 8.5% fast on its falling edge at eight copies at typ and 5.5% to 11.8% fast at four and eight at slow. The limits live in PASS_PINS (evelm/cells/__init__.py), tests/test_fanout.py holds them equal to the saved figures, and ev_g_x1, ev_fa_x1 and the static twins have no pass input.

Yosys and ABC map any XOR, AND or AND-OR into our cells. Each pass pin in our Liberty therefore carries a `fanout_load` of the kit's `default_max_fanout` (8) over its limit as a real number, rounded down at the fifth decimal, and 9 where the limit is 0, so that OpenSTA's `report_check_types -max_fanout` flags a driver that takes more than the limit. Yosys reads the attribute without complaint, but ABC's library keeps no fanout load and `abc -liberty` puts eight ev_e_x1 on one net all the same (tests/test_fanout.py). After synthesis, run the max-fanout check in OpenSTA and buffer or split every net it flags, or keep the cells out of ABC with `-dont_use`. With the limits as measured now, ev_e_x2 PS must be its driver's only load, and the hybrid adder breaks that on the operands a2 to a7, which also feed the generate's P cell (the `miss:adder_pass_pins` rows of signoff/pending).

## Using evelm in an ORFS design

A design of your own takes our cells on the stock ihp-sg13g2 platform with a few lines in its config.mk. tests/cases/keep4 is a small example, a 4-bit hybrid ELM adder `u_add` (written by `evelm adder --bits 4 --style hybrid`) between sg13g2_dfrbpq_1 registers, with a parity and a zero flag of its sum in the kit's cells. Its config.mk holds these lines, with EVELM set to this checkout:

```
EVELM_CELLS = ev_e_x1 ev_e_x2 ev_g_x1 ev_p_x1 ev_s_x1 ev_es_x1 ev_gs_x1 ev_ps_x1 ev_ss_x1 ev_fa_x1

export ADDITIONAL_LEFS = $(foreach cell,$(EVELM_CELLS),$(EVELM)/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(EVELM_CELLS),$(EVELM)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(EVELM)/views/lib/evelm_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(EVELM)/views/lib/evelm_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(EVELM)/views/lib/evelm_fast_1p32V_m40C.lib
export CORNERS = slow typ fast
export DONT_USE_CELLS += ev_*
export EVELM_KEEP = u_add
export POST_SYNTH_TCL = $(EVELM)/views/tcl/evelm_keep.tcl

export DIE_AREA = 0 0 88.32 94.5
export CORE_AREA = 17.28 18.9 71.04 75.6
```

The platform makes its Liberty lists from ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS and never reads ADDITIONAL_LIBS, which other platforms take. With our Liberty in ADDITIONAL_LIBS alone, Yosys stops at once because ev_g_x1 "is not part of the design". Yosys maps with the typ list alone. With CORNERS set as above, OpenROAD reads all three lists in every stage and times and repairs at each corner, so hold repair sees the fast one, as in evelm_block. Without CORNERS it reads the typ list only. The LEF is committed under views/lef, but the GDS is not. `make` builds it under build/gds, so run `make` in this checkout before the flow. DONT_USE_CELLS keeps ABC and the resizer from putting our cells anywhere else (see "Pass pins in synthesis" above), while the cells that the design names stay.

The platform's power grid sets the least core. It puts a pair of TopMetal1 straps and a pair of TopMetal2 straps 13.6 um into the core, and a VDD and VSS pair with the space between them takes 40 um, so the core must be 53.6 um or more each way. On the site and row grids that is 53.76 um (112 sites) wide and 56.7 um (15 rows) tall, and a core one row shorter stops the flow in its power grid with PDN-0185. Its ring lies outside the core and needs 16.5 um of die on every side, or the flow stops with PDN-0351. Put the core's corner on both grids (x a multiple of 0.48 um, y of 3.78 um), since the floorplan otherwise moves the corner inwards and shrinks the core. keep4 uses the least core, 53.76 by 56.7 um, in a die of 88.32 by 94.5 um. A core sized by CORE_UTILIZATION is easily too small for a small design, so give DIE_AREA and CORE_AREA.

`views/tcl/evelm_keep.tcl` keeps instances as written through the resizer. EVELM_KEEP names them, space separated, by instance name or glob pattern, for example `u_add` or `u_add*`. After ORFS flattens the design the adder's cells are named `u_add.u_p0` and so on, and a word matches the part of such a name before the dot, so a leaf cell such as `a_reg0` matches nothing. For every instance matched, the script connects its cells' VDD and VSS, because global_connect skips cells under dont_touch and the power grid would leave them unpowered. It then puts dont_touch on the cells, on the nets among them and on every net that reaches the instance's pins. An unset or empty EVELM_KEEP, or a word that matches nothing, stops synthesis with an error that names it. evelm_block keeps its six adders the same way, and tests/test_keep.py runs the script on keep4 in OpenROAD.

A kept pass-pin net keeps the driver it was written with, so the flow reports it as a max-fanout violation where it breaks the pin's limit. In keep4 these are the two operand nets that drive ev_e_x2 PS and an ev_ps_x1 P, from a_reg2 and a_reg3. Meet the limits in the design's own netlist, with a buffer of your own in front of each pass pin where needed. Without the keep script, keep4 still went through, but the resizer put an sg13g2_buf_1 in front of both PS pins, and in evelm_block it stopped in global placement (The ELM adder and evelm_block, section "The block").

The ORFS run of tests/cases/keep4 on 2026-12-23 (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/tests/cases/keep4/config.mk NUM_CORES=4` after `make`, into build/keep4) took 53 s. It placed 1168 um^2 of cells, 38% of the core, routed without a DRC violation, and met its 2.0 ns clock with 0.36 ns to spare. block/check_adder.tcl found the adder's 16 cells as written in 6_final.odb, under dont_touch and on VDD and VSS, and no cell of ours outside it.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/evelm.toml`) |
| ngspice 45 | characterisation and the rails, flip-margin and comparison benches, on the kit's models |
| KLayout, Magic, netgen | run by signoff for DRC, extraction and LVS |
| OpenROAD-flow-scripts, OpenSTA | the block (`make block`) and its S7 paths (`make sta`) |
| Yosys | the block's Yosys adder (`make block`), besides ORFS's own synthesis |
| Icarus Verilog 13 and cocotb | gate-level tests of the adders and the routed block |
| Python 3.11 with gdstk, klayout, liberty-parser, numpy and matplotlib | the generators, the LEF writer, reading the kit's and our Liberty, and the noise study's grids, spectra and plots |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failure stands on signoff/pending with its reason; CI accepts that and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

LVS is signoff's Magic extraction matched by netgen, and that is the project's LVS. The kit's KLayout LVS deck is not run separately. The netlist we characterise is the one `signoff extract` writes (klayout-pex needs Python 3.12 and is not used).

## Layout of the repository

| folder | holds |
|---|---|
| evelm/ | the package: the evelm command (cli.py), the file writer (output.py), kit template, rules.toml, the SPICE reader (spice.py), the ngspice runner (ngspice.py), the kit's Liberty reader (liberty.py), the bench drivers (bench.py), the comparison bench (compare.py), the characteriser (char.py), the Liberty and Verilog writers (views.py), the adder generator (adder.py) and the supply-noise study (noise.py) |
| block/ | the ORFS configuration of evelm_block, its top, SDC, hook scripts, the Yosys adder and its script, the adder check and the timing script |
| evelm/cells/ | one generator (CELL.py) and one hand-written schematic (CELL.spice) per cell, and the cells' functions and kit neighbours (__init__.py) |
| views/ | committed LEF, Liberty, Verilog and the CDL library (views/cdl/evelm.cdl), each naming its generator on its first line, and the keep script for ORFS designs (views/tcl/evelm_keep.tcl) |
| benches/ | the rails bench, the keeper flip and restore bench, the comparison bench's command, the study's other topologies (benches/study/), and the table writers of the study and the block |
| signoff/ | evelm.toml, the locked evelm.limits.toml, kit_reference.toml with its locked limits, and pending |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for planted bugs, built/ for the tests that need the extracted netlists of make lib, gatelevel/ for the tests that need the routed block, noise/ for the noise study's cross-checks |
| doc/ | cells.rst (the circuit study), characterisation.rst, block.rst, noise.rst (the supply-noise study), design_review.rst |

## Benches

`benches/rails.py` prints each output's DC distance from its rail over every input vector, the gate swing 5 ns after every single-input edge and the settle current in the nanosecond after that, with each edge driven in turn from sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_nor4_1. Every edge runs at a largest step of 62.5 ps, and the edge with the worst swing and those within 10% of the worst settle current run again at each half step until two steps agree within 0.05 mV and 2%, so the figures printed are the converged ones (tests/test_rails.py holds them to the old 20 ps runs within 0.1 mV and 5%). `make study` checks every edge that way (`--check-every-edge`). A cell of more than four inputs gets its edges from a covering set instead of every vector: each net in both directions from each input that can switch it, in the end state where a 1 uA test current moves the net furthest, found in a DC screen over every vector (`--edges cover`). `benches/flip_margin.py` finds every keeper by its nets and prints the flip margin (keeper held on, node driven past the restoring stage's trip point in DC) and the restore margin (keeper off, node past the trip point 1 ns after the input's 50% crossing). Both run on a schematic or, under signoff, on `$SIGNOFF_NETLIST`:

```
.venv/bin/python benches/rails.py --cell ev_p_x1 --corner ss --vdd 1.08 --temp -40
.venv/bin/python benches/flip_margin.py --cell ev_p_x1 --netlist benches/study/ev_p_x1_keeper.spice --corner sf --vdd 1.08 --temp -40
```

`benches/compare.py` runs a cell beside its nearest kit cells, every input from sg13g2_inv_1 and each output into four sg13g2_inv_1, and prints delay, transition, cell and driver energy, peak current and leakage for every arc (doc/cells.rst):

```
.venv/bin/python benches/compare.py --cell ev_p_x1 --point typ
.venv/bin/python benches/compare.py --cell ev_e_x1 --netlist benches/study/ev_e_x1_wang_keeper.spice
```

`make datasheets` (after `make lib`, which extracts the kit cells that our cells are set beside) runs `evelm datasheet all` at typ and slow, which writes doc/datasheets/CELL.rst with two plots beside each. A datasheet sets the cell beside its kit neighbour arc for arc under the pin map of evelm/cells/__init__.py, on the extracted netlists of both, and opens with every figure the kit cell wins. A kit neighbour that faces several of our cells is simulated once a point and load count, and the leakage of every cell comes from one operating-point deck, apart from the transients. `evelm datasheet ev_g_x1 --point typ` makes one under build/sheets, its default, so the committed datasheets in doc/ change only through `make datasheets`. Its section "Pass-pin fan-out" reads doc/datasheets/fanout.json, the figures of `make fanout`: for each pass input the limit, and at each corner and count of pins the delays of sg13g2_inv_1 driving them at transistor level and in OpenSTA.

A driver carries at most four pass pins (sg13g2_inv_1) or two (sg13g2_nand4_1, sg13g2_nor4_1); the flip bench loads each driver with exactly that many.

## Open items

signoff/pending holds everything that is not met yet, and `make test` prints it first. Rows keyed `evelm:` are signoff's items. Rows keyed `plan:` are parts of the architecture not built yet or figures not met: `plan:cell:CELL` the phase-2 cells, `plan:adder16:*` the 16-bit adders, `plan:corner:CORNER` the kit's 1.5 V corners, `plan:budget:ci` CI's budget, `plan:compare:CELL` rows name the figures in which a chosen cell is worse than its kit cell, `plan:noise:kit` and `plan:noise:yosys` those in which the hybrid adder is worse than the kit-cell or the Yosys adder in the noise study, and `plan:fanout:pass_pins` the pass-pin limits of 0. Rows keyed `miss:` are cases of our own tests that miss their limit: such a test is reported as an expected failure while its row stands, and fails once the case is met and the row is still there.
