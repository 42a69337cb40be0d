Characterisation
================

``evelm char`` turns the netlists that ``signoff extract`` writes into one Liberty file per corner and the
Verilog models. ``make lib`` runs it after the layout build and the extraction:

.. code-block:: sh

   make lib                                # build, signoff extract, evelm char --corner typ,slow,fast
   make views                              # copy the built LEF, CDL library, Liberty and Verilog into views/
   evelm char ev_s_x1 --corner slow --jobs 4
   make kit-reference                      # the kit neighbours, held to the kit's own tables

The committed views/lib/evelm_typ_1p20V_25C.lib, views/lib/evelm_slow_1p08V_125C.lib,
views/lib/evelm_fast_1p32V_m40C.lib and views/verilog/evelm.v are copies of what ``make lib`` writes under
build/, and signoff's rebuilt check holds them equal. signoff's logic, liberty and arcs checks judge the
library at all three corners.

Grid and waveforms
------------------

The index values, the thresholds and the units are read from the kit's Liberty of the same corner, so our
tables sit on sg13g2_stdcell's grid: 7 input transitions from 18.6 ps to 2.51 ns and 7 loads from 1 fF to
300 fF, delay at 50% and transition from 20% to 80%. The input edge is a straight ramp whose 0 to 100% time
is the table transition divided by 0.6, which is also the driver signoff's arcs check uses.

Each transient drives the switching pin up and then down, so one run gives both edges, except a run of
a screened side state kept for the first edge alone (below). Its two windows are
each as long as the ramp plus twice the kit neighbour's slowest delay plus 2.5 times its transition at that
grid point, plus 0.1 ns. The neighbour is sg13g2_xor2_1 for E and S, sg13g2_a21o_1 for G and
sg13g2_and2_1 for P. At the end of each window the output must be within 2% of its rail, or the run fails.
Each edge is read at its last crossing of the far slew threshold in its window, and its delay and
transition at the last crossings before that, so a dip that comes back before the edge is never taken for
its start (tests/test_char_edges.py).

Every delay and transition table grows with the load (tests/test_monotonic.py) except seven
fall_transition entries of ev_e_x1 and ev_e_x2, PS to X while G is high, at the two slowest input
transitions at typ and fast. There the pass node follows PS through the nmos only to a threshold below VDD
(0.58 V at typ) and waits until psb falls and the pmos lifts it. The output inverter is half on at that
level, so at 1 fF X sags through 80% during the wait and its transition reads 185 ps at typ, while 23.4 fF
holds X near its rail until the node is lifted and reads 116 ps. Each threshold is crossed once, so the
figure is the edge's own. ev_es_x1, whose inner node swings full, reads 29 ps at 1 fF, and the kit's
tables fall nowhere.

Against the kit's own tables a straight ramp reads fast where the input and output edges are alike. On the
kit's schematic of sg13g2_inv_1, along the table's diagonal from the second transition and the second load
to the last of each, our delays lie up to 12% and our transitions up to 19% below the kit's at typ, and 11%
and 17% at fast. At the fastest input into the largest load they agree within 1.5%. The error follows the
ratio of the two edges, not the load or the corner, so we take it to come from the kit's input waveform,
which its Liberty does not state. tests/test_char.py holds the inverter within 5% of the kit at typ and at
fast at the second transition and the largest load, off the diagonal.

``--midpoints`` adds the midpoint of each two neighbouring index values of the kit, and splits the
interval of the smallest loads, 1 fF to 12.2 fF, twice more: 13 transitions by 16 loads. A window or a
step at a point between the kit's values comes from the kit's entries around it, the longest window and
the smallest step. Only the kit reference below uses it.

The largest time step is a tenth of the neighbour's fastest output transition at the grid point, 1.5 ps
to 92 ps at typ and up to 152 ps at slow. It is needed at the smallest loads: with 20 ps there, an output
edge of 18 ps read 26 ps, and signoff's arcs check failed 17 slew items. The 20 ps cap that the step also
had is gone. With
ngspice's default charge tolerance of 10 fC, its truncation error check passes over the inner nodes, whose
charges are femtocoulombs, so without the cap ev_ss_x1 and ev_e_x2 read delays up to 1.8% off at the
largest loads; the decks set ``chgtol`` to 1e-17 C, and the steps then follow the inner nodes' edges. The
print step of ``tran`` is 20 ps, as ngspice's first step is a hundredth of it; on two arcs of ev_fa_x1
over the grid the figures were the same as at 1 ps. tests/test_char.py holds the step within 1 ps of a
2 ps run at two grid points, one of them beyond the old cap.

Each ngspice session holds one corner and one cell, runs one thread with a fixed seed, and takes a slice
of that cell's grid points. Sessions run side by side, two for every job (``--jobs``, by default the core
count), so the largest cell does not run alone at the end.

Library header and footprints
-----------------------------

The header also carries the kit's library defaults of the same corner, copied line for line from the kit's
file: every ``default_`` attribute but the operating conditions (pin capacitances, fanout, fanout load,
leakage, the largest transition and capacitance, the wire-load figures and mode), ``in_place_swap_mode``,
and the ``wire_load_selection`` with each ``wire_load`` group that it or ``default_wire_load`` names. The
kit's ``Zero`` wire load, which nothing names, is left out. A kit header that lacks one of these, or that
is not laid out one attribute a line, fails the run.

Each cell has a ``cell_footprint`` shared by the cells of one function on the same pins, from the cell
table (evelm/cells/__init__.py); a kit cell run through ``evelm char`` keeps the kit's footprint.

=========  ============================
footprint  cells
=========  ============================
ev_e       ev_e_x1, ev_e_x2, ev_es_x1
ev_g       ev_g_x1, ev_gs_x1
ev_p       ev_p_x1, ev_ps_x1
ev_s       ev_s_x1, ev_ss_x1
ev_fa      ev_fa_x1
=========  ============================

With the kit's ``in_place_swap_mode : match_footprint``, a resizer may put a hybrid cell where its static
twin was. The hybrid cell's pass inputs load their driver differently, so each pass pin carries a
``fanout_load`` of the kit's ``default_max_fanout`` over its pass-pin fan-out limit (README, section "Pass
pins in synthesis"), and OpenSTA's max-fanout check flags a driver that takes more copies than the limit.
OpenSTA reads both files without a warning (tests/test_views.py, tests/test_fanout.py).

Arcs, power, leakage and capacitance
------------------------------------

Every input is switched under every state of the other inputs that lets the output follow it. The other
inputs are held at their levels by ideal sources, as signoff's arcs check holds them. A pass input that
is held by a real gate while another pin switches (PS of ev_e_x1, ev_e_x2 and ev_s_x1, P of ev_p_x1)
carries the inner node's charge through that gate, so the other pins' arcs run slower than the tables,
by more than 5% on arcs of ev_e_x2 and ev_s_x1, and OpenSTA reads them optimistically. The datasheets
drive every input from sg13g2_inv_1 and take this in.

The states of one pin, output and sense form a group. A group of more than one state is screened: each of
its states runs at the fastest input transition and the smallest load, and for each output edge only the
slowest runs on the whole grid. A state whose delay there lies within 5% of the slowest runs too, unless
it is the slowest's twin (delay within 0.5% and transition within 1%). A state kept for the first edge
alone, with the input rising, stops after it. One kept for the second edge alone still runs both: run
alone from the operating point with the input high, the fall of ev_ss_x1 from PS read 10% slower at fast,
since after the first edge its inner nodes have not yet crept to their operating point. Near ties need
both: the two states of ev_fa_x1's CI to CO differ in delay by at most 2.5% over the grid, while their
transitions part by up to 11% at the smallest load. The choice of each group is written to
build/char/CORNER/char.log.

Each pin gets a timing group for each of its senses, whose ``when`` and ``sdf_cond`` allow every state of
that sense, screened or not, so the XOR arcs of E and S are split into their unate halves. A pin with two
senses also gets a group without ``when`` over both. A pin of one sense has that group alone, without
``when``. Each table entry of a group is the delay and transition of the slowest state run on the grid,
as signoff's arcs check asks of a group's ``when``. Its internal power is the mean of the states run on
the grid, so a screened state is missing from it. The slowest state's own energy would not do: PS of
ev_s_x1 through its pass gate draws a seventh of the mean of its four states at one grid point at typ.

The screening point is where the states differ most. Every cell ends in an inverter whose drive does
not depend on the side inputs, so the states differ only in the inner stages; at the fastest input and
the smallest load these are most of the delay, and at larger loads the states' delays converge. Read
against the tables of every state at every corner before screening, screening at this point with the
margins above keeps every entry within 2% of the slowest state's, and the worst is a transition of a
near tie, ev_fa_x1's A to CO at slow (3.6 ps of 179 ps). At the middle of the grid instead, near ties
with unlike transitions at the smallest load would be missed by up to 11%. A state that is slower only
at slow inputs and large loads, by more than 5%, would be missed; no cell of the first release has one.
tests/built/test_char_screening.py holds ev_fa_x1, ev_s_x1 and ev_g_x1 in the typical Liberty of ``make
lib`` to the full run before screening, tests/cases/char_full_typ.txt, within 5% or 2 ps at every entry
and their energy within a factor of 1.35.

A cell with two outputs, such as ev_fa_x1 (S and CO), gets these arcs for each output in turn, and each
output pin carries its own function, timing and internal_power groups. During an arc its own output takes
the table's load and every other output the smallest table load (1 fF). The Verilog model has one assign per
output and a specify path per timing group.

Internal power is the energy drawn from VDD over the edge's window, less the leakage of the state after
the edge over that window, and less the energy into each output load that the edge charges. The arc's own
load is read in the same run, through a 0 V source in series with it: ngspice's integration after each
breakpoint does not match that of ``meas integ``, and at the largest load and a 151 ps step the gap was
2 fC of the 324 fC that C_load * VDD puts on 300 fF at slow, a third of ev_p_x1's own energy. Another
output's load, at 1 fF, is taken as C_load * VDD^2. On the other edge a cell can give charge back to
VDD through its gate overlaps, so a fall_power entry can be negative. The sum of the two edges is the
figure to compare, and for sg13g2_inv_1 our sum is within 10% of the kit's at one point
(tests/test_char.py).

Leakage is the VDD current times VDD at a DC operating point, for every input state, and the cell figure
is their mean. Pin capacitance is the charge that the input's source delivers over an edge divided by the
swing, at the fastest transition and the smallest load, for every state of the other inputs. The rise and
fall figures are the largest over those states, and the ranges give the smallest and the largest.

Aborted transients
------------------

ngspice 45 sometimes ends a transient exactly at its stop time with "Timestep too small", while the
measurements on the truncated run still print. Any abort fails that point. The point is run again, in a
second session, with its stop time moved out by one time step, and a second abort fails the whole run.
Every retry is written to build/char/CORNER/char.log. A point whose log holds a measure error or a line
that does not parse also fails the run. tests/cases/char_abort.py captures both kinds of abort from real
runs of sg13g2_nand2_1 at a 2 ps step, and the tests replay them. They were captured before the decks set
``chgtol``; with it, the same run no longer aborts, so the script cannot capture them again. No retry was
needed for the ten cells at any of the three corners, before or after screening.

The kit's cells against the kit
-------------------------------

signoff/kit_reference.toml holds the characteriser to the kit. Its cells are the kit neighbours of ours,
sg13g2_inv_1, sg13g2_xor2_1, sg13g2_and2_1, sg13g2_a21o_1 and sg13g2_nand2_1, and signoff's reference
check compares the median error of their delay and transition tables with the kit's own at each corner.
``make kit-reference`` extracts the five cells from the kit's layout with ``signoff extract`` into
build/kit_reference/extracted, characterises them there with ``evelm char --corner typ,slow,fast
--midpoints`` into build/kit_reference/subset, and runs signoff on that configuration. ``make test`` runs it
before ``make signoff`` and takes the same verdicts, PASS or OPEN.

For these cells signoff simulates either the kit's SPICE or, with ``parasitics = "c"``, the kit's layout
extracted by Magic with its capacitance. We use the extracted form, because our own cells are characterised
on the netlists of ``signoff extract`` too, and that command writes the kit's cells as well. Its bar is a
median error of 10%, against 25% for the schematics. The five netlists that ``evelm char`` read were, line
for line, the ones that signoff simulated.

On the kit's own 7 by 7 grid, signoff's arcs check failed 16 delay and slew items between index values,
by up to 14%, all but one at loads between 1 fF and 23.4 fF with inputs of 485 ps or slower. A one-stage
cell driven that slowly bends most at the smallest loads (the inverter's delay from a 1.1 ns input at
fast: 53 ps at 1 fF, 122 ps at 6.6 fF and 171 ps at 12.2 fF), which a straight line between two index
values misses. With the
midpoints alone 8 items still failed, by up to 8% at 6.6 fF, and with the smallest loads' interval split
twice more none does. The same run found sg13g2_inv_1's one arc written twice, once for its state and once
as the group without ``when``, so that signoff counted its energy twice; a cell with one input now has one
group a pin.

Figures of ``make kit-reference JOBS=3``, 2026-12-23: the median error over every delay and transition
entry, over the kit's own grid points alone, and the cell with the largest median.

================  ============  ========================  ===================================
corner            median error  at the kit's grid points  furthest cell (its median)
================  ============  ========================  ===================================
typ_1p20V_25C     2.48%         2.21%                     sg13g2_inv_1 (6.81%)
slow_1p08V_125C   2.00%         1.60%                     sg13g2_inv_1 (5.64%)
fast_1p32V_m40C   2.56%         2.27%                     sg13g2_inv_1 (6.64%)
================  ============  ========================  ===================================

Our entries lie 1% to 3% below the kit's in the signed median of every cell at every corner. The
one-stage cells, sg13g2_inv_1 and sg13g2_nand2_1 (4.2% to 5.2%), are furthest, from the diagonal of the
section on the grid. The largest single errors, up to 72%, are transitions of sg13g2_xor2_1's groups
without ``when`` at the slowest inputs into the smallest loads. There the kit's group without ``when``
carries the figures of the state with the other input high, while ours takes, at each entry, the state
with the longer delay, as signoff's arcs check requires. The groups with ``when`` agree within 7% there.
``evelm char`` took 270 s wall and 748 s of CPU over the three corners, and signoff 9 s.

Verilog models
--------------

views/verilog/evelm.v gives every cell an ``assign`` of its Liberty function and a ``specify`` block with
one path for every timing group. The delays are read back from the typical Liberty file at the second
transition and the third load (96.6 ps and 39 fF), so every one lies inside its table. A path with a
``when`` becomes ``if (sdf_cond)`` with the arc's polarity, and the group without one becomes ``ifnone``.

Figures
-------

Run time of ``evelm char --corner typ,slow,fast --jobs 3`` on an eight-core machine with no other run,
2026-12-23: before screening and the step change (commit 9cd1b77, whose Liberty the run wrote again
byte for byte), and after them.

=====================  ==========  ==========  ==========  ===========
corner                 transients  CPU before  CPU after   CPU per arc
=====================  ==========  ==========  ==========  ===========
typ_1p20V_25C          3020, 2780  444 s       303 s       5.0 s
slow_1p08V_125C        3020, 2780  525 s       245 s       4.1 s
fast_1p32V_m40C        3020, 2876  392 s       311 s       5.2 s
=====================  ==========  ==========  ==========  ===========

The three corners took 858 s of CPU, 14.3 core-minutes, against 1360 s before, and 1574 s in ``make
lib`` while a CI run shared the machine. Most of the saving is the step's: without the 20 ps cap the
whole library at typ took 65% of the CPU of the run before it. Screening keeps 55 to 57 of the 60 arcs
on the grid, several of them for one edge, because most groups of ev_fa_x1 have a different slowest state
for each output edge and near ties are kept. It pays in cells of many side states, not in the first
release. The transients count the 30 screening runs; 80 are capacitance runs.

Two further savings were not kept. A step of a fifth of the neighbour's fastest transition, with
``trtol`` at 1, took 53% of the CPU but read a transition at (3, 3) 1.5 ps off a 2 ps run, against the
1 ps of tests/test_char.py. Windows of the ramp plus the neighbour's delay and 2.5
transitions once, not twice, saved another 18%, but the second edge then started from an output that
had not fully settled, and ev_ps_x1's fall from Q at the largest load read 3.8% fast. Copies of
ev_g_x1 on one input source, one for each load of a row, took 1.2 to 2.3 times the CPU of separate runs:
the operating point and the set-up of a run are a few milliseconds, while every copy is solved at the
smallest step and over the longest window of the row. The session set-up, reading the kit's models, is
0.25 s a session.

With a 2 ps step on long windows the same decks abort often, which is why that step is only used in the
test that holds the step within 1 ps of it (design review, R3 and R7).

From views/lib as committed (``make lib``, 2026-12-23): the slowest delay at the Verilog point (rise/fall,
over each pin's groups without ``when``), the largest pin capacitance and the mean leakage.

========  ================================  ================================  =======================  ================
cell      delay at typ (ps)                 delay at slow (ps)                capacitance at typ (fF)  leakage typ/slow
========  ================================  ================================  =======================  ================
ev_e_x1   PS 258/244, G 252/232             PS 382/377, G 379/356             PS 6.79, G 4.91          81 / 545 pW
ev_g_x1   G 261/220, P 250/221, H 247/210   G 392/344, P 380/337, H 372/321   G 2.66, P 2.31, H 2.34   90 / 592 pW
ev_p_x1   P 273/246, Q 307/294              P 412/382, Q 468/464              P 4.00, Q 2.40           84 / 501 pW
ev_s_x1   PS 309/224, P 352/266, G 347/264  PS 479/346, P 544/420, G 538/415  PS 6.95, P 1.81, G 2.06  111 / 648 pW
ev_es_x1  PS 309/242, G 310/243             PS 475/377, G 474/383             PS 3.63, G 3.83          130 / 714 pW
ev_gs_x1  G 255/241, P 269/231, H 266/222   G 383/375, P 411/355, H 403/342   G 2.09, P 1.87, H 1.99   76 / 500 pW
ev_ps_x1  P 266/220, Q 269/225              P 404/341, Q 412/348              P 2.46, Q 2.38           78 / 426 pW
ev_ss_x1  PS 309/272, P 394/336, G 391/332  PS 476/424, P 620/522, G 611/516  PS 4.16, P 2.17, G 2.12  204 / 1154 pW
ev_e_x2   PS 183/201, G 178/191             PS 264/304, G 261/285             PS 10.23, G 7.82         136 / 910 pW
ev_fa_x1  S: A 419/354, B 416/352,          S: A 647/557, B 646/556,          A 6.83, B 6.72, CI 6.40  223 / 1170 pW
          CI 413/344; CO: A 318/288,        CI 640/542; CO: A 492/447,
          B 316/288, CI 313/288             B 490/447, CI 483/447
========  ================================  ================================  =======================  ================

PS of E and S and P of ev_p_x1 are pass inputs. Besides the gates they drive, their source charges the
transmission gate's output node and the output inverter's input through the gate, which is why they carry
4 fF to 7 fF against 2 fF to 3 fF for a pin that only drives gates. The static twins have no pass input, and
the inputs of ev_es_x1 and ev_ss_x1 that drive two gate pairs (PS and G of E, PS of S) carry 3.6 fF to 4.2 fF.
