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
     - Rows rails_ev_p_x1.gate_swing_mv at both corners; tests/test_rails.py on sg13g2_xor2_1 and sg13g2_and2_1 (pass) and the keeperless Wang probe (fail). The rails rows of the other nine cells stand on signoff/pending.
   * - R2
     - Two half keepers on one single-rail pass node form a latch that the pass devices cannot flip at slow.
     - high
     - Each pass node is degraded one way only, with one half keeper against that direction and a flip-margin run at slow.
     - ev_p_x1's node n is pulled to VSS by an nMOS when Q is low, so it is degraded high only; benches/flip_margin.py and tests/test_flip_margin.py.
   * - R3
     - Characterisation was budgeted at a third of its cost.
     - high
     - Both edges in one transient, stop time from the kit's table, step capped at 20 ps, sessions split by cell group.
     - Not built yet; pending rows plan:char, evelm:liberty and evelm:arcs.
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
     - Not built yet (pending row plan:char); the rails bench already treats an abort as a failure.
   * - R8
     - The list of ev_e_x2 leaves disagreed with the fan-out rule.
     - medium
     - The adder generator derives the drive from the fan-out.
     - Not built yet; pending rows plan:adder and evelm:routed.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - what was found
     - where it stands
   * - 1
     - sg13g2_inv_1 is not the kit's weakest driver. A four-input NAND or NOR drives a keeper's node through four series devices, so a keeper sized against inv_1 alone can hold a node in a real block.
     - benches/flip_margin.py drives the pass input from sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_nor4_1, and the worst margin is the one reported.
   * - 2
     - The 0x7F pattern switches only 11 of the adder's 40 cells, so no ev_e_x2 and only one P cell ever switch, while peak current and energy come from it alone.
     - Not built yet. The noise study will keep 0x7F for the S7 delay and take energy, peak IDD and di/dt also from a fixed-seed operand sequence that toggles every cell, identical for all styles. Pending row plan:noise.
