Design review findings
======================

The plan was reviewed once before design work started. Each finding below keeps its failing case, the fix that went into the plan, and what covers it in this repository. Where that part is not built yet, the row names the pending row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A bound of twice the DC supply current 5 ns after an edge fails healthy static cells, whose stacked inner nodes charge by leakage (sg13g2_nand2_1 at 238 times at typ).
     - high
     - The locked row is the gate swing (at most 50 mV); the settle current is printed for datasheets only.
     - The gate_swing rows of ev_e_x1, ev_g_x1, ev_p_x1 and ev_s_x1 pass on the extracted netlists at all three corners and the nine supply and temperature points of each (worst 0.42 mV, ev_e_x1 at fast, 125 C, 1.08 V, in the signoff run of 2026-12-23). tests/test_rails.py runs the bench on sg13g2_xor2_1 and sg13g2_a21o_1 at four points (must pass) and on the keeperless Wang probe (must fail, within 5% of the review's 380 mV and 359 mV). The rows of the static twins, ev_e_x2 and ev_fa_x1 pass there too (worst 0.45 mV, ev_e_x2, in the signoff runs of 2026-12-23).
   * - R2
     - Two half keepers on one single-rail pass node form a latch that the pass devices cannot flip at slow.
     - high
     - Each pass node is degraded one way only, with one half keeper against that direction and a flip-margin run at slow.
     - The chosen cells pass both levels through transmission gates and carry no keeper (doc/cells.rst). The first ev_p_x1 schematic, kept as benches/study/ev_p_x1_keeper.spice, pulls its node n to VSS through an nMOS while Q is low, so n is degraded high only. benches/flip_margin.py refuses a node with keepers of both kinds; tests/test_flip_margin.py.
   * - R3
     - Characterisation was budgeted at a third of its cost.
     - high
     - Both edges in one transient, stop time from the kit's table, step capped at 20 ps, sessions split by cell group.
     - evelm char (doc/characterisation.rst): both edges in one transient, windows from the kit neighbour's table, the step capped at 20 ps and at a tenth of the neighbour's fastest output transition, two sessions a job. ``make bench-char`` and every ``make lib`` print the transient count and the wall and CPU time per corner. tests/test_char.py holds two grid points of ev_e_x1 at the capped step within 1 ps of a 2 ps run.
   * - R4
     - The CI total passed 60 minutes and the 2-core estimate was wrong.
     - medium
     - Steps budgeted in core-seconds, faults narrowed to one item.
     - .ci/run prints each step's wall and CPU time; every fault entry names the one item it must fail.
   * - R5
     - One rails deck for all cells voids every row while one cell is missing.
     - medium
     - One rails bench per cell (rails_CELL), one script.
     - benches/rails.py, run per cell as rails_CELL.
   * - R6
     - Microvolt distances in mV rows trip signoff's guard against a missing unit prefix.
     - medium
     - The rails benches list their distances in as_printed.
     - The as_printed list of every rails bench in signoff/evelm.toml.
   * - R7
     - ngspice 45 aborts some transients at their stop time.
     - medium
     - Any abort fails the point, one retry with the stop time moved by a step, a second abort fails the run.
     - evelm char fails a point on "Timestep too small" or "simulation(s) aborted" in its part of the log, retries it once one step later in a second session, fails the run on a second abort, and writes each retry to build/char/CORNER/char.log. tests/test_char.py replays logs captured from sg13g2_nand2_1 at a 2 ps step (tests/cases/char_abort.py): one abort that is retried, one point that aborts twice, and garbled, short and failed measurement lines. The rails bench treats an abort as a failure too.
   * - R8
     - The list of ev_e_x2 leaves disagreed with the fan-out rule.
     - medium
     - The adder generator derives the drive from the fan-out.
     - evelm adder picks each leaf's drive from its fan-out, and tests/test_adder.py holds the 8-bit fan-out table (1, 2, 3, 3, 3, 3, 4, 3). The hybrid adder puts ev_e_x2 on the leaves p2 to p7, and the test holds that the other nine E cells are ev_e_x1.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - sg13g2_nand4_1 and sg13g2_nor4_1 drive through four series devices, so a keeper proved against sg13g2_inv_1 alone can hold its node in a block. ev_p_x1's 0.15/0.13 um keeper gave -63 mV against one nand4_1 pin at sf, -40 C, 1.08 V.
     - high
     - Flip margin against inv_1, nand4_1 and nor4_1 at tt, ss, ff, sf and fs, 1.08 V and 1.32 V, -40 C and 125 C. Keepers may be longer than 0.13 um.
     - tests/test_flip_margin.py sweeps the first ev_p_x1 schematic (benches/study/ev_p_x1_keeper.spice) and the 0.15/0.30 um case design at all twenty points. The bench reproduces the review's one-pin figures (285 mV, -63 mV, 401 mV) within 3 mV. The circuit study chose cells without a keeper (doc/cells.rst), so no cell has margin rows, and the test checks that the bench finds no keeper in any chosen schematic.
   * - S2
     - A = 0x7F with B toggling switches 11 of the adder's 40 cells, and no ev_e_x2 leaf.
     - high
     - 0x7F for the S7 delay only; current and energy also from a fixed-seed sequence of 64 operand pairs that switches every cell.
     - ``evelm noise`` takes the S7 delay from the pattern, in which 11 of the hybrid adder's 40 cells switch, and peak IDD, di/dt and energy from the sequence, under which tests/noise holds every cell of every adder switched (doc/noise.rst).
   * - C1
     - With the drivers on the cell's supply, sg13g2_and2_1 reads 41.9 fJ against 29.2 fJ from Liberty and its load, so no cell can meet the check against Liberty.
     - medium
     - Cell, drivers and loads on their own supplies; cell energy against Liberty, cell plus drivers compared.
     - benches/compare.py gives cell, drivers and loads their own supplies. tests/test_compare.py holds sg13g2_inv_1's cell energy to its internal power plus C V^2 within 15% (37.19 fJ against 37.16 fJ at typ) and sg13g2_and2_1's delay and transition to the typical Liberty within 5%.
   * - C2
     - One driver fights every keeper on its net. A 0.15/0.30 um keeper had 457 mV with one nand4_1 pin, 311 mV with two and -116 mV with three.
     - medium
     - sg13g2_inv_1 carries four pass pins and nand4_1 and nor4_1 two each, every keeper held on at once. These are the library's pass-pin fan-out limits.
     - The limits live once in evelm/bench.py and every flip and restore case names its pin count (test_every_driver_and_edge_reported). The timing limits of make fanout are tighter, and tests/test_adder.py holds every net of the adders to them.
   * - C3
     - At ss, -40 C, 1.08 V an nMOS pass node creeps to the restoring trip point. ev_p_x1 reads a gate swing of 529 mV there, against 0.013 mV at ss and 125 C.
     - high
     - Rails rows at every corner at -40, 25 and 125 C and 1.08, 1.2 and 1.32 V (locked). Restore margin with the keeper off, 100 mV past the trip point 1 ns after the input edge.
     - The locked rows pass on the extracted netlists of the four hybrid cells at all 27 points; ``make study`` runs the four chosen schematics at the same points through benches/study_rails.py, and all meet the rows; restore cases of tests/test_flip_margin.py, checked against a separate deck within 2 mV. No chosen cell is more than 10% slower at ss, -40 C, 1.08 V than at slow, so no cold corner is added (doc/cells.rst).
   * - C4
     - A nand4_1 output draws 11.7 nA of its own 5 ns after its edge, so drivers on the cell's supply would put kit cells over 10 nA.
     - low
     - Drivers and loads on their own supply.
     - benches/rails.py gives each copy of the cell its own supply. tests/test_rails.py holds a lone sg13g2_inv_1's settle current to its DC leakage within 10%.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - ev_p_x1's keeper does not flip at sf, while the landed test ran at ss only.
     - high
     - As S1; the keeper is redesigned in the circuit study.
     - The keeper topology stays as a study case with its misses listed (miss:flip_margin:ev_p_x1_keeper/* and the restore rows); the chosen ev_p_x1 is a transmission-gate AND with no keeper (doc/cells.rst).
   * - L2
     - An output stuck at one level read 0 mV for the other level and passed its row.
     - medium
     - An output with no vector at one of its levels fails the bench.
     - tests/test_rails.py::test_stuck_output_fails on tests/cases/stuck_high.spice.
   * - L3
     - benches/rails.py carried its own SPICE reader and ngspice runner beside evelm/netlist.py.
     - low
     - One reader (evelm/spice.py) and one runner (evelm/ngspice.py), used by every bench.
     - tests/test_spice.py; both benches import them.
   * - L4
     - ev_p_x1 rises in 468 ps against sg13g2_and2_1's 105 ps and takes 47.6 fJ against 42.9 fJ per cycle.
     - high
     - The circuits are chosen on one bench against the kit's gates before more layout is drawn.
     - benches/compare.py and doc/cells.rst. The transmission-gate AND is even with sg13g2_and2_1 on energy and lower on peak current but still 43% to 45% slower (row plan:compare:ev_p_x1).

Cases filed against the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - what was found
     - where it stands
   * - 1
     - sg13g2_inv_1 is not the kit's weakest driver. A four-input NAND or NOR drives a keeper's node through four series devices, so a keeper sized against inv_1 alone can hold a node in a real block.
     - Fixed in the bench. benches/flip_margin.py finds each keeper by its nets and drives every input from inv_1 (four pins), nand4_1 and nor4_1 (two pins each), and reports the worst. tests/test_flip_margin.py runs it on the keeper cases of the circuit study at all twenty corner, supply and temperature points, where ev_p_x1's first schematic has a worst flip margin of -342 mV (listed as a miss). No chosen cell carries a keeper, so the specification has no flip or restore rows, and test_chosen_cells_carry_no_keeper holds that the bench finds none in any chosen schematic. On the extracted netlists the locked rails rows drive every edge from the same three drivers at all three corners and nine supply and temperature points, so a keeper that held a node would show as a gate swing.
   * - 2
     - The 0x7F pattern switches only 11 of the adder's 40 cells, so no ev_e_x2 and only one P cell ever switch, while peak current and energy come from it alone.
     - Fixed in the study. ``evelm noise`` keeps 0x7F for the S7 delay and takes energy, peak IDD and di/dt from a fixed-seed sequence of 64 operand pairs, the same for every style, with a step of all sixteen operand bits. It counts the cells that switched from each run and fails if the sequence leaves one unswitched. tests/noise holds every cell of all six adders switched at typ and slow, and a run whose sequence is the pattern fails (doc/noise.rst).

Review of the plan for the rest of the first release
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The noise deck takes each net's wire capacitance from the block, and the Yosys adder was not in the block, so it would have been spared about 10% of its switched capacitance.
     - high
     - Yosys and ABC build the adder against the kit's Liberty alone, and the block keeps it as written with its own registers and exhaustive test.
     - The block holds u_yosys, mapped by block/yosys_adder.tcl into the kit's cells alone and kept as written between its own registers, and tests/gatelevel runs all 65,536 operand pairs through it on the routed netlist (doc/block.rst). The noise study takes its routed capacitance from the block's SPEF like every other adder's (doc/noise.rst).
   * - D2
     - The static twins were given the kit's x1 output stage (0.74/1.12 um) against the hybrid cells' 0.64/0.75 um, which alone made ev_e_x1 draw 6.6% more energy per cycle.
     - high
     - Each twin takes its hybrid cell's output inverter and one uniform inner sizing.
     - Each twin's schematic in evelm/cells takes its hybrid cell's output inverter and 0.42/0.64 um inner devices (doc/cells.rst, The static twins); tests/built/test_extracted.py checks one hybrid-over-static ratio against a deck of its own.
   * - D3
     - One edge's charge over its pulse width sits 1.56 to 2.13 times below the simulated peak, so a factor-of-2 band could not catch a halved peak.
     - high
     - Peak IDD against a triangle of the edge's charge over its width at half height, within 30%. The R-L run's di/dt between 0.6 and 1.0 times that of the same deck on ideal rails.
     - tests/noise holds the peak of the all-bits step within 30% of the charge of its pulse over its width at half height, for the total and for the adder's share (0.89 and 0.84 at typ for hybrid in make noise of 2026-12-23), and a halved and a doubled peak fail. The R-L run's di/dt over 10 ps and over 50 ps is held between 0.6 and 1.0 times that of the same deck on ideal rails: 0.94 over 10 ps, and 1.06 over 50 ps, which stands as the listed miss noise_rl:total_didt50_ma_per_ns since the operand drivers take the register's Q transition.
   * - D4
     - With the input drivers off the measured supply, the charge that the hybrid adder's 24 pass pins draw through their drivers would leave its peak and energy.
     - high
     - The input drivers stand for the operand registers and sit on the measured R-L supply.
     - In every deck the sg13g2_buf_1 operand drivers sit on the measured supply behind the die's ammeters, and the charge that a pass pin draws through its driver enters the adder's share through its branch ammeter (doc/noise.rst).
   * - D5
     - Only the hybrid adder has an XOR of drive 2, on leaves that the 0x7F pattern never switches, so its devices and current would count against the logic style.
     - medium
     - The study also runs hybrid_x1, the hybrid adder with ev_e_x1 at every leaf, beside the product's row.
     - ``evelm adder --style hybrid_x1`` writes it and the block holds it as u_hybrid_x1 with its own registers and exhaustive test (doc/block.rst). The noise study runs it beside the product's row (doc/noise.rst).

Review of the repairs and of phase 2
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - At slow the operand drivers alone peak higher than the whole decks, so a difference of the runs with and without the adder is mostly two driver edges shifted in time and goes negative at the drivers' peak.
     - high
     - 0 V ammeters in the same run on the adder cells' own taps and on each operand branch. The share of IDD is the tap current plus the positive part of each branch current. The run without the adder checks the share's energy only, within 10%.
     - ``evelm noise`` measures the share in every deck (doc/noise.rst) and runs every sequence deck again without the adder's cells. tests/noise holds the share's energy within 10% of the difference of the two runs for every style at typ and slow and within 25% of the switched capacitance of the adder's own nodes and input pins, and fails a halved and a doubled share on both. tests/test_noise.py covers the share's arithmetic, a deck without its tap ammeters and a branch count unlike the operands, and tests/noise a failed run without the adder.
   * - E2
     - ev_cla4_x1's carries have 452 sensitising side states and 4,608 single-input edges a rails point, many times the characterisation and rails budget.
     - high
     - Side states screened at one grid point with the full grid on the slowest, a covering set of edges for cells of more than four inputs, and the rows of ev_cla4_x1 and ev_bd_x1 at the four supply and temperature ends of each corner.
     - Not built. The locked rows of ev_cla4_x1 and ev_bd_x1 stand on the pending list (evelm:spec:ev_cla4_x1_* and evelm:spec:ev_bd_x1_*) with plan:cell:ev_cla4_x1, plan:cell:ev_bd_x1 and plan:budget:ci.
   * - E3
     - 109 core-minutes took 21.4 minutes on 8 cores, so phase 2 as planned would miss both wall-time limits, and the 2-core run of the first release already took 60 minutes.
     - high
     - A cap of 95 core-minutes at the end of phase 2, the first release brought to 55 by changes of method, and the 1.5 V corners in CI only within the cap.
     - Not built. plan:budget:ci stands on the pending list, and the three 1.5 V corners stand as plan:corner rows. .ci/run prints every step's wall and CPU time.
   * - E4
     - The 16-bit Yosys adder and the ripple of ev_fa_x1 need about 3.8 ns and 4.6 ns at slow against the block's 3.0 ns clock, and the drive rule asks for an x4 P cell that the plan lacked.
     - high
     - A second clock clk16 with its own registers, set from the slowest style at slow plus 10%, and ev_ps_x4 in the higher drives.
     - Not built. plan:adder16:block, plan:adder16:noise, plan:adder16:drives and plan:cell:ev_ps_x4 stand on the pending list.
   * - E5
     - A two-sided pass-pin rule against one reference gave a pin at +14% a limit of 0 while the kit's own inputs read +25%, the largest passing count skipped a failure at 4 copies, and a fanout_load of the limit itself let four limit-2 pins share a net.
     - high
     - One-sided against the worst of the kit's own inputs, the limit the count below the first failure, and fanout_load 8 over the limit, 9 for a limit of 0.
     - ``make fanout`` runs sg13g2_xor2_1 A and B and sg13g2_and2_1 A on the same driver, counts and loads, and evelm/fanout.py applies the one-sided rule with the limit below the first failing count (README, Pass pins in synthesis). tests/test_fanout.py holds the rule on recorded figures (within 10 points, 11 points over at two copies, 6% fast at one copy, a failure at two copies with four and eight passing, the references in either order, missing and garbled figures) and the Liberty's fanout_load of 8 over the limit and 9 for a limit of 0, which OpenSTA flags at one copy.
   * - E6
     - A pass input held by a real gate slows the cell's other arcs beyond the Liberty.
     - medium
     - The documents state it, and the tables stay.
     - Characterisation, section "Arcs, power, leakage and capacitance", and README, section "Pass pins in synthesis".
