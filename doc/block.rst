The ELM adder and evelm_block
=============================

The adder
---------

``evelm adder --bits N --style STYLE`` writes the structural Verilog of an N-bit ELM adder with carry-out,
``elm_adderN_STYLE (a, b, s, cout)``. It follows equations (2) to (4) of *A Design of Low Power ELM Adder
with Hybrid Logic Style* (section II). The leaves form p_i = a_i ^ b_i with an E cell and g_i = a_i & b_i
with a P cell. Each node of the binary tree keeps its lower half's partial sums. It forms the first bit of
its upper half with an E cell (the bit's partial sum XOR the lower half's block generate) and the bits
above it with S cells, whose P input is the upper half's block propagate up to the bit below. One G cell
forms the node's block generate, with the lower half's generate on the carry input H. A block propagate is
a P cell of its two halves' terms, built once and shared, so its depth grows like the tree's.

For 8 bits that gives 15 E, 13 P, 7 G and 5 S cells, and the longest path in cells runs from b0 through
g0, G(1,0), G(3,0) and the S cell of bit 7. The leaf XORs p0 to p7 fan out 1, 2, 3, 3, 3, 3, 4 and 3
times. The styles differ only in the cells:

=========  =================================  =============  =============  ================================
style      E                                  G              P              S
=========  =================================  =============  =============  ================================
hybrid     ev_e_x1, ev_e_x2 from three loads  ev_g_x1        ev_ps_x1       ev_s_x1
hybrid_x1  ev_e_x1                            ev_g_x1        ev_p_x1        ev_s_x1
static     ev_es_x1                           ev_gs_x1       ev_ps_x1       ev_ss_x1
kit        sg13g2_xor2_1                      sg13g2_a21o_1  sg13g2_and2_1  sg13g2_and2_1 into sg13g2_xor2_1
=========  =================================  =============  =============  ================================

hybrid is the adder we recommend. Its leaves p2 to p7 are ev_e_x2, and its P cell is the one that wins on
the comparison bench by cell and driver energy per cycle and then by area. On the extracted netlists at
typ (``make twins``) the static NAND2 and inverter ev_ps_x1 takes 38.4 fJ against 45.8 fJ for ev_p_x1,
in 5 sites against 9. hybrid_x1 keeps the paper's hybrid cell for every function at one drive, so it is
the like-for-like comparison of logic styles with static and kit. ``--style ripple`` writes
``ripple_adderN (a, b, cin, s, cout)``, a chain of ev_fa_x1 with carry-in.

tests/test_adder.py holds the counts, the path, the fan-out table, the choice of P from the saved bench
figures, and the width checks. It adds every operand pair of the 2, 4 and 8-bit trees from the cells'
functions, and runs every pair of each 8-bit style in Icarus (both carry-in values for the ripple adder).

The block
---------

evelm_block holds six 8-bit adders, each between its own operand and result registers (sg13g2_dfrbpq_1)
on one clock, so that every row cell of the library is placed and each adder's nets get their own routed
capacitance. A sum appears two rising edges after its operands. The four ELM adders ``u_hybrid``,
``u_hybrid_x1``, ``u_static`` and ``u_kit`` come from ``evelm adder``, and ``u_ripple`` is the ripple
of ev_fa_x1 with carry-in. ``u_yosys`` is ``assign {cout, s} = a + b`` (block/yosys_adder8.v), which
block/yosys_adder.tcl maps with Yosys and ABC into the kit's cells alone, at the block's clock and without
the platform's dont-use cells. It is the adder a designer would otherwise get. We give ABC only the kit's
Liberty because it would otherwise map into our cells.

=================  ===========  ================================================
port               direction    use
=================  ===========  ================================================
clk                input        the one clock
rst_n              input        asynchronous reset of every register
a[7:0], b[7:0]     input        operands of every adder
cin                input        carry-in of the ripple adder
s_STYLE[7:0]       output       sum of adder u_STYLE, registered
cout_STYLE         output       carry-out of adder u_STYLE, registered
=================  ===========  ================================================

STYLE is hybrid, hybrid_x1, static, kit, yosys or ripple. The registers of adder u_STYLE are
STYLE_in.flop[i].r (a[i] at bit i, b[i] at bit 8 + i, cin at bit 16) and STYLE_out.flop[i].r (s[i] at
bit i, cout at bit 8).

``make block`` writes the adders into build/block/src and runs ORFS on the stock ihp-sg13g2 platform, with
our LEF and GDS from build/ and our Liberty from views/lib added through ADDITIONAL_LEFS, ADDITIONAL_GDS,
ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS (this platform never reads
ADDITIONAL_LIBS). The flow times and
repairs at slow, typ and fast, so its hold repair sees the fast corner, where hold is tightest. Our cells are on
DONT_USE_CELLS, and the views' keep script views/tcl/evelm_keep.tcl, with EVELM_KEEP naming the six adders,
puts dont_touch on every adder's cells and on every net that reaches an adder's pins, its operand and result
nets included. Each pass pin carries fanout_load 8 in our
Liberty (doc/datasheets, pass-pin fan-out), so without that the resizer tried to buffer the hybrid adders'
operands and stopped in global placement (RSZ-2008). The finished block therefore shows 61 max-fanout
violations in OpenSTA, all on nets that reach the pass pins of u_hybrid and u_hybrid_x1 (16 operand nets of
each, 14 and 15 inner nets), and the pending list holds the pass-pin limits. It connects the adders' supplies first, because global_connect skips cells
under dont_touch and would leave them unpowered. block/check_adder.tcl then compares the final database
with each adder's netlist: every cell as written, under dont_touch, on VDD and VSS, every inner net
joining the same pins, no cell of ours outside the adders and no other cell inside one.

The clock period is 3.0 ns. The ripple adder needs 2.28 ns from its operand register to S7 at slow, and
with the register's clock-to-Q and setup time it missed a 2.5 ns clock by 0.28 ns. The core is 151.68 um
by 151.2 um (40 rows), 20 um inside the die, for the power ring. Only sg13g2_fill_1 to sg13g2_fill_8 fill
the rows, because the decap cells break M1.b. The tracks sit on the cells' 0.48 um and 0.42 um grid. The
clock tree places a buffer every 40 um, which keeps its root within the kit's fanout limit of 8.

Figures of ``make block JOBS=6`` on 2026-12-23:

==============================  ===========================================================
flow wall time                  86 s
cells                           517: 128 of ours and 82 of the kit's in the adders, 151
                                registers, 52 in the clock tree and 104 port and placement
                                buffers
cell area                       12978 um^2, of which the adders take 2844.9 um^2
core area                       22934.0 um^2, utilisation 57%
clock period                    3.0 ns in the SDC
==============================  ===========================================================

signoff's routed check passes on the block's GDS and database (``signoff run signoff/evelm.toml --only
routed`` on 2026-12-23): the kit's KLayout DRC finds no violation, LVS matches 7361 devices, and all ten
row cells are used as now drawn.

The adders
----------

``make sta`` runs block/sta.tcl in OpenSTA on the routed netlist and its SPEF, with the kit's and our
Liberty of each corner. At typ and slow it reports, for each adder, the worst path into its bit-7 result
register for each edge of S7, and the worst setup slack into its nine result registers. The S7 figure is the
path from the launching register's Q to the result register's D. At fast it reports hold instead: the worst
hold slack into each adder's nine result registers, and the block's worst hold slack, which also takes in
the removal checks of the asynchronous reset. ``make sta`` then writes the table below with
benches/block_table.py, and ``make block-doc`` copies it into doc/block_adders.rst. Device counts are
the transistors of each cell's schematic, and areas are Liberty's.

.. include:: block_adders.rst

The worst S7 path of hybrid and hybrid_x1 is the carry path, b0 through g0, G(1,0) and G(3,0) into the G
pin of S7. In the static and kit adders it starts at a1 instead. The hybrid adder is 68 ps faster at typ
and 109 ps at slow than hybrid_x1 on the same carry path. At typ 33 ps of it comes from g0, where ev_ps_x1
takes the place of ev_p_x1, and the rest from lighter loads on G(1,0), G(3,0) and S7 in this placement
(12.1 against 14.5 fF on G(1,0)). It is also 83.5 um^2
smaller, because each of its 13 P cells takes 5 sites against 9, and its six ev_e_x2 leaves add one site
each. The setup slack of the yosys and ripple adders is the smallest, because they ripple.
tests/gatelevel/test_block.py recomputes each of our cells on the S7 paths from our Liberty, at the input
slew and the load that OpenSTA reports, and holds OpenSTA within 1%.

At fast the block's worst hold slack is 0.167 ns, into hybrid_x1_out.flop[0].r/D (``make block JOBS=3``
and ``make sta``, 2026-12-23). Every adder's worst hold path is its shortest, one cell from an operand
register to a result register: b0 through the leaf XOR into S0 in the ELM and Yosys adders, and a6 through
the S output of ev_fa_x1 into S6 in the ripple adder. On the worst one, ev_e_x1 takes 31.5 ps after the
register's clock-to-Q of 114 ps, against a hold time of -21.7 ps. The flow's timing repair, after the clock
tree and after global routing, found no hold violation, so it inserted no hold buffer.

Exhaustive test
---------------

``make gatelevel`` runs tests/gatelevel/ on the routed netlist 6_final.v in Icarus through cocotb, with
views/verilog/evelm.v and the kit's cell models. Every operand pair goes in one per clock, first with cin
low and then with cin high, and two edges later each adder's sum and carry-out are compared with Python's
integer addition. The five adders without carry-in are checked on the first pass, 65,536 pairs each, and
the ripple adder on both, 131,072 pairs. The harness writes the counts of each adder to a JSON summary,
and the test holds them exactly. The run takes about 25 s. Icarus 13 refuses the kit's ``ifnone`` paths
on clock edges, so the test compiles a copy of the kit's models without them (every such path has a zero
delay). A deliberate test bug, tests/faults/wrong_sum.patch, makes the Yosys adder's expected sum of
200 + 100 one too high in a copy of the harness. That run must fail with this one pair wrong for the
Yosys adder and none for the others.
