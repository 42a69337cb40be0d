The ELM adder and evelm_block
=============================

The adder
---------

``evelm adder --bits N --style hybrid|static|kit`` writes the structural Verilog of an N-bit ELM adder
with carry-out, ``elm_adderN_STYLE (a, b, s, cout)``. It follows equations (2) to (4) of *A Design of Low
Power ELM Adder with Hybrid Logic Style* (section II). The leaves form p_i = a_i ^ b_i with an E cell and
g_i = a_i & b_i with a P cell. Each node of the binary tree keeps its lower half's partial sums. It forms
the first bit of its upper half with an E cell (the bit's partial sum XOR the lower half's block generate)
and the bits above it with S cells, whose P input is the upper half's block propagate up to the bit below.
One G cell forms the node's block generate, with the lower half's generate on the carry input H. A block
propagate is a P cell of its two halves' terms, built once and shared, so its depth grows like the
tree's.

For 8 bits that gives 15 E, 13 P, 7 G and 5 S cells, and the longest path in cells runs from b0 through
g0, G(1,0), G(3,0) and the S cell of bit 7. The leaf XORs p0 to p7 fan out 1, 2, 3, 3, 3, 3, 4 and 3
times. The generator picks the leaf's drive from its fan-out: from three loads on, the hybrid adder takes
ev_e_x2, so p2 to p7 are ev_e_x2 and the other nine E cells ev_e_x1. The kit style
uses sg13g2_xor2_1, sg13g2_a21o_1 and sg13g2_and2_1, with an S cell built as sg13g2_and2_1 into
sg13g2_xor2_1.

tests/test_adder.py holds the counts, the path, the fan-out table and the width checks, adds every operand
pair of the 2, 4 and 8-bit trees from the cells' functions, and runs every pair of the 8-bit hybrid and kit
netlists in Icarus.

The block
---------

evelm_block registers both operands and the results in sg13g2_dfrbpq_1 flip-flops on one clock, with
the 8-bit hybrid adder ``u_adder`` between them, so a sum appears two rising edges after its operands.

=========  ===========  ==========================================
port       direction    use
=========  ===========  ==========================================
clk        input        the one clock
rst_n      input        asynchronous reset of every register
a[7:0]     input        first operand
b[7:0]     input        second operand
s[7:0]     output       sum, registered
cout       output       carry-out, registered
=========  ===========  ==========================================

``make block`` writes the adder into build/block/src and runs ORFS on the stock ihp-sg13g2 platform, with
our LEF and GDS from build/ and our Liberty from views/lib added through ADDITIONAL_LEFS,
ADDITIONAL_GDS, ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. The flow times and repairs at slow and
typ. There is no fast Liberty of our cells, so hold is checked at typ only. Our cells are on
DONT_USE_CELLS, and block/keep_adder.tcl puts dont_touch on the adder's 40 instances and on the 31 nets
that run only between them. It connects the adder's supplies first, because global_connect skips cells
under dont_touch and would leave them unpowered. block/check_adder.tcl then compares the final database
with the generated netlist: every cell as generated, under dont_touch, on VDD and VSS, and every inner net
joining the same pins.

The core is 100.8 um by 102.06 um (27 rows), 20 um inside the die, for the power ring. Only
sg13g2_fill_1 to sg13g2_fill_8 fill the rows, because the decap cells break M1.b. The tracks sit on the
cells' 0.48 um and 0.42 um grid.

Figures of ``make block`` on eight cores, 2026-12-23, with ev_e_x2 on the leaves p2 to p7:

==============================  ===========================================================
flow wall time                  42 s to 46 s over five runs
cells                           102 (40 of ours, 62 of the kit's in registers, buffers and the
                                clock tree), and 663 fill cells
cell area                       2141.0 um^2, of which the adder is 616.9 um^2
core area                       10287.6 um^2, utilisation 20.8%
clock period                    2.5 ns in the SDC
==============================  ===========================================================

signoff's routed check passes on the block's GDS and database: the kit's KLayout DRC finds no
violation, LVS matches 1295 devices, and every row cell is used as now drawn.

Timing
------

``make sta`` runs block/sta.tcl in OpenSTA on the routed netlist and its SPEF, with the kit's and our
Liberty of each corner. It reports the worst path through the S cell of bit 7 for each edge of S7. The
figure is the path from the launching register's Q to the result register's D:

===============  =========================  ===============  =========================================
corner           S7 rising / falling        worst start      setup slack at 2.5 ns, shortest period
===============  =========================  ===============  =========================================
typ_1p20V_25C    0.653 ns / 0.627 ns        b[0] register    1.521 ns, 0.979 ns
slow_1p08V_125C  1.055 ns / 1.013 ns        b[0] register    0.913 ns, 1.587 ns
===============  =========================  ===============  =========================================

At both corners the worst S7 path is the carry path, b0 through g0, G(1,0) and G(3,0) into the G pin of
S7. With ev_e_x1 on every leaf (``make block`` of 2026-12-22) the propagate path through p4, P(5,4) and
P(6,4) was the worst at slow, 4 ps ahead of the carry path, and ev_e_x2 on p4 has taken it out of
first place. The carry path passes no ev_e_x2, yet S7 is 6 ps slower at typ and 9 ps to 12 ps slower at
slow than in that run. The placement and routing changed with the wider leaves, and the cause of the
difference has not been traced. The 0x7F pattern of the paper switches none of these leaves. The shortest period is the SDC period less the worst
setup slack of the whole block at that corner. tests/gatelevel/test_block.py recomputes each of our
cells on the four S7 paths from our Liberty, at the input slew and the load that OpenSTA reports, and holds
OpenSTA within 1%.

Exhaustive test
---------------

``make gatelevel`` runs tests/gatelevel/ on the routed netlist 6_final.v in Icarus through cocotb, with
views/verilog/evelm.v and the kit's cell models. All 65,536 operand pairs go in one per clock, and each
sum and carry-out is compared with Python's integer addition two edges later. It takes about 6 s. Icarus
13 refuses the kit's ``ifnone`` paths on clock edges, so the test compiles a copy of the kit's models
without them (every such path has a zero delay). A deliberate test bug, tests/faults/wrong_sum.patch,
makes the expected sum of 200 + 100 one too high in a copy of the harness, and that run must fail.
