The cells' circuits
===================

The four hybrid cells carry no keeper and leave no node degraded. Every pass node is a transmission
gate or a node that a pass device drives only to the level it passes fully, and every pass node is
followed by an inverter before it reaches the output. We reached these circuits by putting each
candidate beside its nearest kit cell on one bench and choosing by the energy that the cell and its
drivers draw in an input cycle and by the peak current from the cell's supply, with delay second.

.. list-table::
   :header-rows: 1
   :widths: 12 48 10 30

   * - cell
     - circuit
     - devices
     - pass pins
   * - ev_e_x1
     - PS inverter, transmission-gate XNOR with G as the passed input, output inverter
     - 8
     - G (transmission gate), PS (source of the inverting pair)
   * - ev_g_x1
     - AOI21 and inverter, H next to the output node in both stacks
     - 8
     - none
   * - ev_p_x1
     - Q inverter, transmission gate passing P, pull-down while Q is low, two inverters
     - 9
     - P
   * - ev_s_x1
     - NAND2 of P and G, PS inverter, transmission-gate XOR of PS and the NAND output, output inverter
     - 12
     - PS (source of the inverting pair)

Device counts are the number of MOS lines that evelm/spice.py reads from each schematic.

No chosen cell has a keeper, so none needs a flip or restore margin and the keeper fight that set
the library's pass-pin fan-out limits does not arise. The limits (four pass pins on sg13g2_inv_1,
two on sg13g2_nand4_1 and sg13g2_nor4_1) still apply to the pins above, as the library's rule for
the adder netlist. A pass pin loads its driver with the inner node, so its capacitance depends on
the other inputs, and characterisation reports the largest value.

The comparison bench
--------------------

benches/compare.py puts our cell and its kit neighbours in one ngspice deck. Each arc (an input and a
state of the other inputs that lets it switch the output) is a copy of its own. Every input of the
copy is driven by sg13g2_inv_1 from a 100 ps ramp, the output is loaded by four sg13g2_inv_1 inputs,
and the cell, its drivers and the loads each have their own supply. The input rises 0.2 ns into the
run and falls 5 ns later, and the run stops 5 ns after that, so each copy sees one full input cycle
of 10 ns. For every arc the bench prints:

* the delay from the input pin's 50% crossing to the output's, and the output transition from 20% to
  80%, for both edges,
* the energy drawn from the cell's supply and from the drivers' supply over the cycle, and their sum,
* the peak current drawn from the cell's supply,
* and the cell's leakage in every input state, from the operating point with ideal inputs.

The summary takes the slowest arc, the cycle with the largest sum of cell and driver energy, the
largest peak and the largest leakage. For the carry-path input (G of ev_e_x1 and ev_s_x1, H of
ev_g_x1) it also gives the slowest delay from that pin alone. The three points are typ (tt, 1.2 V,
25 C), slow (ss, 1.08 V, 125 C) and ss at -40 C and 1.08 V::

   .venv/bin/python benches/compare.py --cell ev_g_x1
   .venv/bin/python benches/compare.py --cell ev_e_x1 --netlist benches/study/ev_e_x1_wang_keeper.spice

``make study`` runs the chosen schematics and every topology under benches/study/, then writes the
tables below (doc/study/*.rst) and the full printouts of the chosen cells (doc/study/*.txt). ev_s_x1
is set beside sg13g2_and2_1 driving sg13g2_xor2_1, which is how the kit-cell adder forms S, and beside
sg13g2_xor2_1 alone, which has only two inputs and its own arcs.

The bench is held to the kit in tests/test_compare.py. sg13g2_and2_1 on both sides of one deck gives
the same figures within 0.1 ps and 0.1%. With an ideal 0.0966 ns input ramp and a 23.4 fF load (the
second index point of each axis of the typical Liberty), the delay and transition of sg13g2_and2_1
from A lie within 5% of the kit's tables, and the cell energy of sg13g2_inv_1 lies within 15% of its
internal power on both edges plus the load's C V^2.

Sizes were chosen from grids of widths run on this bench at typ and at ss, -40 C, 1.08 V (inverter
and transmission-gate widths of 0.3 um and 0.42 um for nMOS and 0.45 um and 0.64 um for pMOS, output
stages of 0.5 um or 0.74 um against 0.75 um or 1.12 um). The grid script is not kept in the
repository, and the tables below come from the committed schematics alone.

ev_e_x1
-------

The transmission-gate XNOR won over the Wang core with a half keeper. The Wang core passes a high
through its nMOS devices, so the node creeps toward VDD - Vtn and its inverter switches late: 500 ps
at typ, 990 ps at slow, and at ss, -40 C, 1.08 V no output edge within 5 ns of PS rising with G
high. The transmission-gate circuit has no degraded node. With PS as the select and G as the passed
input, the carry input G goes through one pass stage and the output inverter, 129.6 ps at typ
against 142.8 ps from PS. Swapping the roles (select g in the table) gives nearly the same worst
figures with the slow pin on G.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MP1
     - psb, PS, VSS and psb, PS, VDD
     - 0.3, 0.64
     - 0.13
     - PS inverter
   * - MN2, MP2
     - n, PS, G and n, psb, G
     - 0.3, 0.45
     - 0.13
     - transmission gate passing G while PS is high
   * - MN3, MP3
     - n, G, PS and n, G, psb
     - 0.3, 0.45
     - 0.13
     - G inverted between PS and psb while PS is low
   * - MN4, MP4
     - X, n, VSS and X, n, VDD
     - 0.64, 0.75
     - 0.13
     - output inverter, narrow for peak current

Against sg13g2_xor2_1 the cell and its drivers take 17% less energy in the largest cycle (40.4 fJ
against 48.9 fJ at typ) and the cell's leakage in its worst state is lower. The kit cell wins on
three figures. Its drivers take 13% to 15% less energy, because our G driver charges the inner node
through the transmission gate. Its peak current is 1% lower at typ, 7% lower at slow and 8% lower
at ss, -40 C, 1.08 V (72.5 uA against 78.2 uA). Its slowest arc is 1% faster at slow and 3% faster
at ss, -40 C, 1.08 V (215.7 ps against 223.0 ps), while our carry input G is 6% to 9% faster than
either of its inputs.

ev_e_x1 is drawn by evelm/cells/ev_e_x1.py in 8 sites (3.84 um), the same as sg13g2_xor2_1, with 8
devices against the kit cell's 10. The nMOS row needs a break between the XNOR's PS contact and the
inverter's psb contact, because no nMOS has both nets. PS reaches the XNOR's nMOS gate through a
GatPoly bus under the nMOS row, psb reaches the XNOR's pMOS gate through a bus over the pMOS row,
and G's two contacts are joined by GatPoly pads under the n line, from which a branch runs between
the split gate's halves to the G stripe. The output nMOS was first 0.74 um and was narrowed to
0.64 um so that the nMOS row keeps NW.d with the PS bus under it, and the study was run again.
signoff passes ev_e_x1 in drc, abutment, lvs, pex, lef, original, logic at both corners and its
rails rows on the extracted netlist, from `signoff run signoff/evelm.toml` on 2026-12-22. Over the
nine supply and temperature points the worst rail distance is 0.003 mV at typ and 0.001 mV at slow,
and the worst gate swing 0.09 mV at both corners, against limits of 10 mV and 50 mV.

.. include:: study/ev_e_x1.rst

ev_g_x1
-------

ev_g_x1 is static CMOS as in the paper, and the study compares two sizings of one topology. The
uniform sizing is sg13g2_a21o_1's, which the static twin ev_gs_x1 will take, and it gives the kit
cell's figures exactly. The carry sizing puts H next to the output node in both stacks, so the
inner nodes have settled by the time the carry arrives, and it uses a 0.64/0.75 um output inverter.
The carry delay from H falls from 134.6 ps to 114.5 ps at typ, the largest cycle takes 43.7 fJ
against 46.7 fJ and the peak current falls from 204 uA to 139 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1
     - nb, G, VSS
     - 0.42
     - 0.13
     - G pulls nb low
   * - MN2, MN3
     - nb, H, m and m, P, VSS
     - 0.64
     - 0.13
     - P and H in series, H next to nb
   * - MP1
     - j, G, VDD
     - 1.2
     - 0.13
     - series with the P and H pair, so it is the widest
   * - MP2, MP3
     - nb, P, j and nb, H, j
     - 0.64
     - 0.13
     - P and H in parallel
   * - MN4, MP4
     - X, nb, VSS and X, nb, VDD
     - 0.64, 0.75
     - 0.13
     - output inverter, narrow for peak current

The kit cell wins on output transition, 34% to 36% faster at every point, because its output
inverter is 0.74/1.12 um against our 0.64/0.75 um. That narrower stage is what lowers the peak
current. Its slowest arc (H falling, 134.6 ps at typ) is also 1% to 2% faster than ours (G falling
with P low and H high, 136.6 ps), because our G devices are sized down in favour of H.

ev_g_x1 is drawn by evelm/cells/ev_g_x1.py in 6 sites (2.88 um), against 7 sites for
sg13g2_a21o_1, with 8 devices in both. Each row is one diffusion in the stripe order P, H, G, nb.
In the pMOS row the two j contacts are joined by a strap along the top edge, above nb's contact,
and H's pin sits under the nMOS row. The output nMOS was first 0.74 um, which put the nMOS row
within NW.d of the NWell once H's pin took the space under it, so it was narrowed to 0.64 um and
the study run again. signoff passes ev_g_x1 in drc, abutment, lvs, pex, lef, original, logic at
both corners and its rails rows on the extracted netlist, from `signoff run signoff/evelm.toml` on
2026-12-22. Over both corners and the nine supply and temperature points the worst rail distance is
0.003 mV and the worst gate swing 0.1 mV (slow, 125 C, 1.08 V), against limits of 10 mV and 50 mV.

.. include:: study/ev_g_x1.rst

ev_p_x1
-------

The first schematic's nMOS pass with pull-down and half keeper rose in 494 ps at typ and gave no
output edge within 5 ns of P rising at ss, -40 C, 1.08 V, and its keeper failed the flip margin at
every corner (the miss rows of ev_p_x1_keeper in signoff/pending). The transmission-gate AND passes
P through both devices and holds the node at VSS through a pull-down while Q is low.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MP1
     - qb, Q, VSS and qb, Q, VDD
     - 0.3, 0.45
     - 0.13
     - Q inverter for the transmission gate's pMOS
   * - MN2, MP2
     - n, Q, P and n, qb, P
     - 0.3, 0.45
     - 0.13
     - transmission gate passing P while Q is high
   * - MN3
     - n, qb, VSS
     - 0.3
     - 0.13
     - holds n low while Q is low
   * - MN4, MP4
     - nb, n, VSS and nb, n, VDD
     - 0.3, 0.45
     - 0.13
     - restoring inverter
   * - MN5, MP5
     - X, nb, VSS and X, nb, VDD
     - 0.5, 0.75
     - 0.13
     - output inverter, narrow for peak current

Against sg13g2_and2_1 the transmission-gate AND is about even on energy (42.8 fJ against 43.3 fJ at
typ) and lower on peak current (138 uA against 183 uA), but it is slower. The kit cell is 43% to 45%
faster, its output transition is 34% to 36% shorter, and its drivers take 40% less energy. A static
NAND2 and inverter at our output sizing (benches/study/ev_p_x1_static.spice) beats the
transmission-gate AND on every figure but a 2 ps longer transition (36.5 fJ, 123 ps and 131 uA at
typ), and beats sg13g2_and2_1 on energy and peak current. The hybrid P cell is therefore kept
for the hybrid style, and the static twin ev_ps_x1 is the better AND for the adder's P and g cells.
Which one the hybrid adder uses is decided with the block.

.. include:: study/ev_p_x1.rst

ev_p_x1 is drawn by evelm/cells/ev_p_x1.py in 9 sites (4.32 um, 16.33 um2), against 5 sites for
sg13g2_and2_1, with 9 devices against the kit cell's 6. The nMOS row holds three diffusions (the Q
inverter, the transmission gate's nMOS with the pull-down, and the two output inverters) and the
pMOS row three (the Q inverter, the transmission gate's pMOS, the output inverters). The
transmission gate's pMOS shares no net with any other pMOS, so its diffusion stands alone, and that
break is most of the width beyond the kit cell's.

Q reaches the nMOS of the transmission gate through a GatPoly bus under the nMOS row. P and n each
climb between the rows in a Metal1 staircase, and n crosses the nb column to the restoring
inverter's gate in GatPoly. The two gate pads beside the Q inverter and beside the transmission
gate sit exactly Gat.b from the neighbouring gates, which is what the planted Gat.b fault moves.
signoff passes ev_p_x1 in drc, abutment, lvs, pex, lef, original, logic at both corners, and the
rails rows on the extracted netlist (worst gate swing 0.09 mV at slow, 125 C, 1.08 V; worst rail
distance 0.004 mV), from `signoff run signoff/evelm.toml` on 2026-12-22.

ev_s_x1
-------

Both transmission-gate circuits form P & G in a NAND2 first. Feeding the NAND output in as the
passed input, with PS as the select, leaves the carry G two stages from the output (181 ps at typ)
and needs no inverter on the NAND output. Selecting with P & G instead needs that inverter and is
slower and heavier (202 ps, 45.2 fJ). The Wang core with a keeper failed at ss, -40 C, 1.08 V as it
did for ev_e_x1.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MN2
     - kb, G, m and m, P, VSS
     - 0.42
     - 0.13
     - NAND2 pull-down, G next to kb
   * - MP1, MP2
     - kb, P, VDD and kb, G, VDD
     - 0.45
     - 0.13
     - NAND2 pull-up
   * - MN3, MP3
     - psb, PS, VSS and psb, PS, VDD
     - 0.3, 0.45
     - 0.13
     - PS inverter
   * - MN4, MP4
     - n, psb, kb and n, PS, kb
     - 0.3, 0.45
     - 0.13
     - transmission gate passing kb while PS is low
   * - MN5, MP5
     - n, kb, psb and n, kb, PS
     - 0.3, 0.45
     - 0.13
     - kb inverted between PS and psb while PS is high
   * - MN6, MP6
     - X, n, VSS and X, n, VDD
     - 0.64, 0.75
     - 0.13
     - output inverter, narrow for peak current

Against sg13g2_and2_1 driving sg13g2_xor2_1 the cell wins on delay (188.4 ps against 236.1 ps at
typ), energy (42.7 fJ against 65.2 fJ), peak current and leakage, but its drivers take 64% to 65%
more energy in the largest cycle, because PS drives the inverting pair. sg13g2_xor2_1 alone is
faster (142.9 ps against 188.4 ps at typ) and its drivers take 4% to 6% less energy, while it does
only half of the job. At ss, -40 C, 1.08 V its peak current is also 1% lower (72.5 uA against
73.1 uA).

ev_s_x1 is drawn by evelm/cells/ev_s_x1.py in 11 sites (5.28 um) with 12 devices, against 6.24 um
and 16 devices for sg13g2_and2_1 and sg13g2_xor2_1 side by side (2.4 um and 3.84 um in the kit's
LEF). The XOR is ev_e_x1's with the rows' roles swapped: psb now reaches the split gate's nMOS half
through a bus under the nMOS row, and PS reaches its pMOS half through a bus along the top edge,
with PS's pad under it. The NAND shares the kb diffusion with the transmission gate, its far kb
contact joins through a Metal1 strap between the rows, and G's stripe stands Gat.b clear of kb's
pads. The nMOS row is one diffusion, the pMOS row three. The output nMOS was narrowed from 0.74 um
to 0.64 um for NW.d, as in the other cells, and the study was run again. signoff passes ev_s_x1 in
drc, abutment, lvs, pex, lef, original, logic at both corners and its rails rows on the extracted
netlist, from `signoff run signoff/evelm.toml` on 2026-12-22. The worst rail distance is 0.003 mV and
the worst gate swing 0.09 mV, both at typ, 125 C, 1.08 V.

.. include:: study/ev_s_x1.rst

ev_e_x2
-------

ev_e_x2 is ev_e_x1 with twice the output drive, for the hybrid adder's leaf XORs p2 to p7, which fan
out three or four times. The kit has no XOR of drive 2, so it is set beside sg13g2_xor2_1 at four and
at eight sg13g2_inv_1 loads, and beside ev_e_x1 at eight.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MP1
     - psb, PS, VSS and psb, PS, VDD
     - 0.42, 0.9
     - 0.13
     - PS inverter
   * - MN2, MP2
     - n, PS, G and n, psb, G
     - 0.42, 0.64
     - 0.13
     - transmission gate passing G while PS is high
   * - MN3, MP3
     - n, G, PS and n, G, psb
     - 0.42, 0.64
     - 0.13
     - G inverted between PS and psb while PS is low
   * - MN4, MN5, MP4, MP5
     - X, n, VSS and X, n, VDD, twice
     - 0.64, 0.75
     - 0.13
     - output inverter in two fingers

Doubling the output inverter alone doubles the load on the XNOR node n, and the transmission gate
then charges it slowly. With ev_e_x1's inner devices the two-finger cell into eight loads took
187.8 ps at typ against 175.3 ps for ev_e_x1 itself, and with only the transmission gate and
inverting pair widened it still took 180.0 ps (both kept under benches/study/). Widening the PS
inverter as well, which drives psb into the pMOS of the transmission gate and the source of the
inverting pair, brought it to 163.5 ps. That is the only sizing tried that is faster than ev_e_x1 at
the load it is meant for, so it is kept although it draws the most energy of the three (50.2 fJ
against 46.5 fJ into four loads at typ).

Into eight loads (doc/study/ev_e_x1_loads8.txt and ev_e_x2_loads8.txt, ``make study`` on the
schematics, 2026-12-23) the slowest delay is 163.5 ps at typ against 213.0 ps for sg13g2_xor2_1 and
175.3 ps for ev_e_x1, 17% to 23% shorter than the kit cell's and 4% to 7% shorter than ev_e_x1's over
the three points. The output transition is 125 ps against 315 ps and 223 ps. The price is supply
current: the peak from the cell's supply is 244 uA against 131 uA and 143 uA, and the largest cycle
takes 72.1 fJ with its drivers against 70.6 fJ and 62.1 fJ. Into four loads (the table below) the kit
cell wins on peak current by 59% to 68%, on its drivers' energy by 69% to 70%, on cell and driver
energy by 3% to 4%, on its slowest delay by 0.3% to 6% and on leakage at typ by 14% (row
plan:compare:ev_e_x2). For a block that counts supply current, ev_e_x2 pays only where the fan-out
is high, which is why the adder uses it on those leaves alone.

ev_e_x2 is drawn by evelm/cells/ev_e_x2.py in 9 sites (4.32 um, 16.33 um^2) with 10 devices. It
cannot share ev_e_x1's drawing: ev_e_x1's psb bus over the pMOS row holds the row's top lower than
MP1's 0.9 um allows, so here the psb bus runs along the top edge with its pad below it, as in
ev_s_x1. The two output fingers share the X column, with a supply column on each side, and a GatPoly
bar under the X column carries n to the second finger. signoff passes ev_e_x2 in drc, abutment, lvs,
pex, lef, original, logic at typ and slow, liberty, arcs, routed (the block places it on the six
leaves) and its rails rows on the extracted netlist at all 27 points (worst gate swing 0.45 mV and
worst rail distance 0.016 mV, at fast, 125 C, 1.08 V), from `signoff run signoff/evelm.toml` on
2026-12-23.

.. include:: study/ev_e_x2.rst

ev_fa_x1
--------

ev_fa_x1 is the full adder of *Minimal design of multi-output static CMOS logic circuits using
transistor sharing* (KAIST thesis), with functionality sharing for the three-input adder. The carry's
complement cob = !(A B + CI (A + B)) is built once, and the sum's complement
sb = !(cob (A + B + CI) + A B CI) takes cob as an input of the same complex gate. Both gates are
mirrored, the pMOS network having the nMOS network's topology, so pull-up and pull-down are shared
alike and no stack is deeper than three. Two inverters give S and CO.

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1 to MN5
     - cob, A, n1 and n1, B, VSS; cob, CI, n2 and n2, A, VSS and n2, B, VSS
     - 0.42
     - 0.13
     - carry's complement, A B or CI with A or B
   * - MP1 to MP5
     - the same with p1 and p2 from VDD
     - 0.64
     - 0.13
     - mirrored pull-up
   * - MN6 to MN12
     - sb, cob, n3 and n3, A or B or CI, VSS; sb, A, n4 and n4, B, n5 and n5, CI, VSS
     - 0.42
     - 0.13
     - sum's complement, cob with any input, or all three
   * - MP6 to MP12
     - the same with p3, p4 and p5 from VDD
     - 0.64
     - 0.13
     - mirrored pull-up
   * - MN13, MP13 and MN14, MP14
     - S, sb and CO, cob, to VSS and VDD
     - 0.64, 0.75
     - 0.13
     - output inverters

The inner devices take the static twins' 0.42/0.64 um, so the full adder sits on the same footing as
the other static cells, and the output inverters are the hybrid E cell's 0.64/0.75 um. The cell has 28
devices, counted from its schematic and held equal in its extracted netlist by tests/built. The
thesis quotes 32 devices against 40 for its own circuits, which is context only. The conventional
static full adder on the same bench (benches/study/ev_fa_x1_conventional.spice, its own XOR3 and
majority gate at the same sizes) has 44, and the kit-cell full adder (two sg13g2_xor2_1, sg13g2_and2_1
and sg13g2_a21o_1, wired as one deck on the bench as ``kit_full_adder``) has 34 in 50.80 um^2.
tests/test_full_adder.py runs the schematic over all eight input states in ngspice against Python's
sum, and a netlist with one wrong gate must fail.

On the comparison bench (``make study`` on the schematics, 2026-12-23; every arc to S and to CO, both
outputs into four sg13g2_inv_1) the shared adder beats the kit-cell adder on its slowest delay to S
(285.4 ps against 294.4 ps at typ) and to CO (185.0 ps against 280.2 ps), on cell and driver energy in
the largest cycle (83.9 fJ against 125.1 fJ), on peak current (154.8 uA against 309.8 uA) and on
leakage (276.6 pW against 642.2 pW). The same order holds at slow (451.6 against 458.2 ps to S, 65.6
against 98.3 fJ, 87.1 against 171.4 uA) and at ss, -40 C, 1.08 V (445.0 against 460.6 ps, 65.3 against
97.5 fJ, 91.3 against 175.6 uA). The kit-cell adder wins on the carry input, which in it passes one
XOR to S and the a21o_1 to CO: CI to S takes 147.9 ps against our 267.4 ps at typ (81% to 88% longer
over the three points) and CI to CO 139.7 ps against 172.4 ps (23% to 26%), and its CO transition is
46% to 48% shorter (row plan:compare:ev_fa_x1). In a ripple-carry chain the carry input is the
critical one, so the ripple adder of the block will show this. The conventional adder is slower (354.3
ps at typ) and takes 15% more energy at about the same peak. sg13g2_xor2_1 stands beside the cell too,
as the characteriser's reference for its windows, and it is not a like-for-like neighbour. The cell
is faster at ss, -40 C, 1.08 V than at slow (445.0 against 451.6 ps), so no cold corner is added.

ev_fa_x1 is drawn by evelm/cells/ev_fa_x1.py in 16 sites (7.68 um, 29.03 um^2). Each stripe carries
one nMOS and one pMOS device with the same gate, because both networks are mirrored. The nMOS network
has four nets with an odd number of device ends, so each row needs one break, between the sum's
diffusion and the carry's. A runs on a GatPoly bus under the nMOS row and B on one over the pMOS row,
with their pin pads in the break, and CI and cob each have a Metal1 track between the rows. The
tracks leave 0.01 um of slack, so wider devices need a new floor plan. characterisation gives each
output its own pin, function, timing and power groups (doc/characterisation.rst). signoff passes
ev_fa_x1 in drc, abutment, lvs, pex, lef, original, logic at typ and slow, liberty, arcs and its five
rails rows on the extracted netlist at all 27 points (worst gate swing 0.33 mV), from `signoff run
signoff/evelm.toml` on 2026-12-23. The block has no ripple adder yet, so routed lists it as pending.

.. include:: study/ev_fa_x1.rst

The static twins
----------------

The static twins are what the paper sets its hybrid cells against, and the static ELM adder is built
from them. They are plain complementary CMOS at one sizing for all four: every inner nMOS is 0.42 um
and every inner pMOS 0.64 um, at L = 0.13 um, and each twin ends in its hybrid cell's output
inverter, so that a comparison of the two shows the logic style and not the sizing. No twin has a
pass device, a keeper or a degraded node.

.. list-table::
   :header-rows: 1
   :widths: 12 36 10 14 14 14

   * - twin
     - circuit
     - devices
     - width (sites)
     - hybrid cell (devices, sites)
     - kit cell (devices, sites)
   * - ev_es_x1
     - NAND2 of PS and G into an OAI21, output inverter
     - 12
     - 9 (4.32 um, 16.33 um^2)
     - ev_e_x1: 8, 8
     - sg13g2_xor2_1: 10, 8
   * - ev_gs_x1
     - ev_g_x1's AOI21 and inverter
     - 8
     - 6 (2.88 um, 10.89 um^2)
     - ev_g_x1: 8, 6
     - sg13g2_a21o_1: 8, 7
   * - ev_ps_x1
     - NAND2 and inverter
     - 6
     - 5 (2.40 um, 9.07 um^2)
     - ev_p_x1: 9, 9
     - sg13g2_and2_1: 6, 5
   * - ev_ss_x1
     - NAND2 of P and G, inverters of PS and of the NAND, series-parallel XOR, output inverter
     - 18
     - 13 (6.24 um, 23.59 um^2)
     - ev_s_x1: 12, 11
     - sg13g2_and2_1 and sg13g2_xor2_1: 16, 13

Device counts are the MOS lines of each schematic, and tests/built/test_extracted.py holds every
drawn cell's count equal in its schematic and its extracted netlist. The kit's counts are those of
its spice netlist.

For E and S two static forms each went on the comparison bench (``make study``, 2026-12-23, on the
schematics), and the one with the lower energy of cell and drivers in the largest cycle was kept.
For E the NAND2 into an OAI21 (12 devices, 46.3 fJ at typ) beat inverters on both inputs with a
series-parallel XNOR (14 devices, 47.5 fJ), and it is also faster (162 ps against 183 ps). For S the
two forms came out within 0.4% on energy at all three points, with the order changing between
points, so peak current decided. The series-parallel XOR of PS and the NAND output with inverters on
both (18 devices) peaks at 131.7 uA at typ against 149.6 uA for a NOR2 into an AOI21 (16 devices),
which is kept under benches/study/.

ev_es_x1
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MN2
     - k, PS, m and m, G, VSS
     - 0.42
     - 0.13
     - NAND2 pull-down
   * - MP1, MP2
     - k, PS, VDD and k, G, VDD
     - 0.64
     - 0.13
     - NAND2 pull-up
   * - MN3, MN4, MN5
     - n, k, q and q, PS, VSS and q, G, VSS
     - 0.42
     - 0.13
     - OAI21 pull-down, k in series with PS or G
   * - MP3, MP4, MP5
     - n, k, VDD and n, PS, r and r, G, VDD
     - 0.64
     - 0.13
     - OAI21 pull-up, so n is the XNOR
   * - MN6, MP6
     - X, n, VSS and X, n, VDD
     - 0.64, 0.75
     - 0.13
     - ev_e_x1's output inverter

ev_es_x1 is drawn by evelm/cells/ev_es_x1.py in 9 sites. The nMOS network has four nets with an odd
number of device ends, so its row needs one diffusion break, and six contacted gates with that break
do not fit in 8 sites. The stripes are G, PS, k, PS, G and the inverter. PS joins its two gates
through pads under the nMOS row and a Metal1 line that is also its pin, G joins through a GatPoly bus
over the pMOS row, and k enters GatPoly through a pad on each side of the n column.

.. include:: study/ev_es_x1.rst

ev_gs_x1
~~~~~~~~

ev_gs_x1 is ev_g_x1's circuit (G pulls nb low, P and H in series below nb with H next to it, the
pMOS pair in parallel under G's pMOS) with MN1 to MN3 at 0.42 um, MP1 to MP3 at 0.64 um and ev_g_x1's
0.64/0.75 um output inverter. It is drawn by ev_g_x1's own generator from its schematic's widths, in
the same 6 sites.

.. include:: study/ev_gs_x1.rst

ev_ps_x1
~~~~~~~~

ev_ps_x1 is a NAND2 (MN1 nb, P, m and MN2 m, Q, VSS at 0.42 um; MP1 and MP2 from nb to VDD at 0.64 um)
and ev_p_x1's 0.5/0.75 um output inverter. It is drawn by evelm/cells/ev_ps_x1.py in 5 sites, the
width of sg13g2_and2_1, with the column order nb/VDD, P, m/nb, Q, VSS/VDD (shared with the inverter),
the inverter's gate and X. The bottom of its nMOS row is set by pSD.j from the tap's implant and not
by the gate end rule, because no pad sits under that row.

.. include:: study/ev_ps_x1.rst

ev_ss_x1
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 40 10 10 30

   * - device
     - drain, gate, source
     - W (um)
     - L (um)
     - role
   * - MN1, MN2, MP1, MP2
     - kb, G, m and m, P, VSS; kb, P, VDD and kb, G, VDD
     - 0.42, 0.64
     - 0.13
     - NAND2, G next to kb
   * - MN3, MP3
     - psb, PS, VSS and psb, PS, VDD
     - 0.42, 0.64
     - 0.13
     - PS inverter
   * - MN4, MP4
     - k, kb, VSS and k, kb, VDD
     - 0.42, 0.64
     - 0.13
     - NAND inverter
   * - MN5 to MN8
     - n, PS, a and a, kb, VSS; n, psb, b and b, k, VSS
     - 0.42
     - 0.13
     - XOR pull-down, n low when PS equals kb
   * - MP5 to MP8
     - c, PS, VDD and c, kb, VDD; n, psb, c and n, k, c
     - 0.64
     - 0.13
     - XOR pull-up
   * - MN9, MP9
     - X, n, VSS and X, n, VDD
     - 0.64, 0.75
     - 0.13
     - ev_s_x1's output inverter

ev_ss_x1 is drawn by evelm/cells/ev_ss_x1.py in 13 sites, in three diffusions a row: the NAND with the
kb inverter, the XOR, and the PS inverter with the output inverter. kb, n and PS each reach one gate
only through a GatPoly bus under or over the rows, and the tracks between the rows leave 0.01 um of
slack, so wider inner devices would not fit without a new floor plan.

.. include:: study/ev_ss_x1.rst

Sign-off of the twins
~~~~~~~~~~~~~~~~~~~~~

signoff passes all four twins in drc, abutment (with the other cells and the kit's), lvs, pex, lef,
original, logic at typ and slow, liberty, arcs and their rails rows on the extracted netlists at all
27 points, from `signoff run signoff/evelm.toml` on 2026-12-23. The worst rail distance is 0.02 mV
(ev_ps_x1) and the worst gate swing 0.31 mV (ev_es_x1), both at fast, 125 C, 1.08 V, against limits of
10 mV and 50 mV. The block does not place the twins yet, so signoff's routed check lists them as
pending until the static adder joins it.

Hybrid over static
~~~~~~~~~~~~~~~~~~

The table sets each hybrid cell beside its twin on the comparison bench, both from their extracted
netlists (``make twins``): each input from sg13g2_inv_1, the output into four sg13g2_inv_1 inputs
(about 10 fF, against the paper's 500 fF at 5 V in 0.8 um). Delay is the slowest arc, carry delay the
slowest arc from the carry-path input (G of E and S, H of G; P has none), energy is that of cell and
drivers in the largest cycle, and the product is their two ratios multiplied. Below 1 the hybrid
cell is better. tests/built/test_extracted.py checks the delay ratio of P at typ against a deck of
its own, and tests/test_twin_table.py recomputes the table from the saved figures under
doc/study/twins.

.. include:: study/twins.rst

The hybrid E and S cells beat their twins on delay, energy and leakage at both points, by more than
the paper's table 2 claims on delay and energy-delay product and by about the same on energy (0.87
against 0.90 for E, 0.81 against 0.85 for S). The twin of E draws 1% less peak current. The static
twins win the other two functions. ev_ps_x1 beats the transmission-gate AND on every figure but
leakage at typ: the hybrid P is 31% to 32% slower and takes 19% to 20% more energy with its drivers,
where the paper has the hybrid P 11% faster and 19% lower in energy. ev_gs_x1, at its smaller uniform
sizing, takes 5% less energy than ev_g_x1, which leaks 10% to 22% more. ev_g_x1 is sized for the
carry input and is 11% faster overall, 14% to 15% faster from H and 1% lower in peak current. These are the
figures that make the hybrid adder take ev_ps_x1 for P.

Settle current after an edge
----------------------------

The datasheets give for every arc the settle current, the cell's mean supply current from 5 ns to 6 ns
after the input's 50% crossing. ev_g_x1 reads 5.09 nA there after G rises with P=0 and H=1, against
0.17 nA for sg13g2_a21o_1, although it leaks less than the kit cell in every input state at typ. The
current is not leakage. When G rises, nb falls and the pMOS of P or H that is on pulls the inner node j
of the pMOS stack down behind it. A pMOS passes a low only to about its threshold, and from there j
creeps on in subthreshold. In a transient of 10 us at typ on the extracted netlists, with the
datasheet's drivers and loads (2026-12-23), j stands at 0.38 V 5 ns after the edge and at 0.21 V after
8 us. The mean supply current from t to 1.2 t falls about as 1/t, from 5.04 nA at 5 ns to 2.54 nA at
10 ns and 0.60 nA at 50 ns, and comes within 10% of its final 0.147 nA after 1 us. It reaches the supply
through j's capacitance to VDD. With the pMOS bodies of the same netlist on a supply of their own (a
transient of 30 ns, 2026-12-23), 3.40 nA of the 5.08 nA in the window flows from the nwell while j falls
at 6.0 mV/ns, which puts 0.8 fF between j and VDD, 0.25 fF of it wiring and the rest junction. The charge drawn
after 5 ns is 0.14 fC, 0.5% of the 34.8 fJ the cell takes in that cycle. The nMOS stack does the same
when G falls with P=0 and H=1, or P falls with G=0 and H=1. The inner node m rises behind nb through H's
nMOS from 0.85 V at 5 ns to 1.03 V, and the settle current of 4.79 nA falls to 0.094 nA.

sg13g2_a21o_1 has the same two tails on other arcs, because its stacks are in the other order. Its pMOS
stack has B1 (our G) next to the output and A1 and A2 at VDD, so its tail follows a rise of A1 or A2,
5.71 nA with net3 at 0.375 V after 5 ns, and its nMOS stack has A1 next to the output, so its tail follows
a fall of A2, or of B1 with A1 high and A2 low, 4.42 nA. A datasheet lists only the figures the kit cell
wins, so the arcs in which ev_g_x1 reads 0.18 nA against the kit's 5.73 nA do not appear in it. Worst
arc against worst arc, ev_g_x1 reads 5.09 nA against 5.73 nA after a rising input and 4.81 nA against
4.46 nA after a falling one. These figures come from the datasheet's bench run again on the extracted
netlists at typ (2026-12-23), which gives the datasheets' figures to the last digit. ev_gs_x1 is the same
circuit and reads 4.33 nA after G rises. ev_fa_x1 reads 9.1 nA where kit_full_adder reads 0.50 nA, but
its worst arc reads 10.18 nA against kit_full_adder's 23.96 nA, and one of its arcs reads -1.48 nA,
charge returned to the supply, which no leakage can give.

ev_g_x1's schematic with both stacks in the kit's order (G next to nb among the pMOS, P next to nb among
the nMOS) moves the tails to P and H and leaves their size. On the datasheet's bench at typ on the
schematics (2026-12-23) the worst settle current is 4.53 nA against the drawn order's 4.69 nA after a
rising input and 6.74 nA against 6.73 nA after a falling one. The drawn schematic, without the layout's
junctions and wiring, reads 4.69 nA and 6.73 nA where its extracted netlist reads 5.09 nA and 4.81 nA, so
the layout sets the size of the tail and not its cause. The kit's order makes the carry input H
slower by 21 ps on its rise (134.3 ps against 113.0 ps) and by 32 ps on its fall (146.1 ps against
114.6 ps), which becomes the slowest arc (136.9 ps in the drawn order), and saves 0.6 fJ in the largest
cycle (43.15 fJ against 43.72 fJ). The drawn order stays. It is the order that the carry sizing chose,
and the tails on the edges of G and P are its price.

A settle current 5 ns after an edge therefore tells where a stack's inner nodes stop, and not what the
cell draws at rest, which is the leakage table of each datasheet. tests/test_settle.py holds the cause
on the schematics with ideal ramps into 10 fF. The tail follows the input at the rail end of the pMOS
stack in both orders (45 and 54 times the other input's current), the worst tail is within 4% in either
order, and a window four times as late keeps 24% of the excess, where 1/t gives 25%.

The cold slow point
-------------------

No chosen cell is more than 10% slower at ss, -40 C, 1.08 V than at the slow corner. The largest
change is ev_e_x1 at +0.1% (223.0 ps against 222.7 ps), and the others are faster cold. The library
therefore adds no slow_1p08V_m40C corner for these cells. The keeper topologies failed at that
point, which is why none was kept. The static twins are faster cold too (ev_ss_x1, the slowest, 387.1
ps against 389.3 ps at slow on the schematics).

Every chosen schematic, the twins' included, meets its rails rows at all three corners and at all
nine supply and temperature points of each. ``make study`` runs the rails bench on each schematic at
those 27 points through benches/study_rails.py, which fails on any figure past its limit. Its run on
2026-12-23 (216 runs of the eight schematics, no problem) gave a worst gate swing of 0.42 mV against
50 mV and a worst rail distance of 0.020 mV against 10 mV. On the extracted netlists the same rows are
signoff's, at the same 27 points.
