skordel_dff_1
=============

A plain static flip-flop that takes D on the rising edge of CLK. It keeps its bit in two ordinary latches,
a master and a slave, with no hardening at all. It is the test chip's unhardened reference, against which
the upset figures of the DICE cells are read, and the shift bit of the configuration chain. The master
holds its value on m and mb while CLK is high, and the slave holds it on s and sb while CLK is low.

Ports
-----

====  ==========  ==========================================================
pin   direction   function
====  ==========  ==========================================================
D     input       data, taken on the rising edge of CLK
CLK   input       clock
Q     output      stored value
VDD   supply      1.2 V
VSS   ground
====  ==========  ==========================================================

All three signal pins are Metal1 bars.

Circuit
-------

Two inverters inside the cell make the clock phases: C1 gives cn, which is CLK inverted, and C2 gives cp,
which is cn inverted. Each latch is written through one clocked inverter and holds its value through a
plain inverter and a second clocked inverter. A clocked inverter is a stack of two NMOS and two PMOS, with
the data device at the rail and the clock device at the output. In the text below a name such as M2 stands
for the NMOS XMNM2 and the PMOS XMPM2 of the schematic together.

* The master is transparent while CLK is low. M1 and M2 write D inverted into m, and M5 gives mb. While CLK
  is high, M3 and M4 drive m from mb and close the loop.
* The slave is transparent while CLK is high. S1 and S2 write m inverted into s, and S5 gives sb. While CLK
  is low, S3 and S4 drive s from sb.
* The output inverter gives Q from sb, so Q equals D after a rising edge, and the load on Q does not reach
  the storage nodes.

The slave takes m, not mb, because of the overlap of the two clock phases. cn moves one inverter delay
before cp at each edge, so for that time both phases stand at one level. While both are high, the clocked
inverters of both stages can conduct through their NMOS only. A change of D that gets through the master
then pulls m down, which turns off the slave's data NMOS, so it cannot reach s. While both are low, the same
holds for the PMOS. With mb at the slave's input, a falling m would raise mb and open the slave's NMOS
stack until cp falls, and the value could run through both stages at the falling edge of CLK.

At the rising edge, M2's PMOS conducts until cp rises, so D must be held after the edge for a time that
grows with the CLK slew. A reviewer's runs found a hold of -59 to -146 ps after CLK's 50 % point with a
fast CLK edge, and with a 2.5 ns CLK slew 313 ps (tt) and 428 ps (ss) for D falling and 53 and 59 ps for D
rising (design review, review of the flip-flops). The characteriser will give the tables.

============================================  =======  =======
devices, all 0.13 um long                     NMOS     PMOS
============================================  =======  =======
clock inverters C1, C2                        0.64 um  1.0 um
master M1 to M5, slave S1 to S5               0.64 um  1.0 um
output inverter                               0.74 um  1.12 um
============================================  =======  =======

Every device of the master, the slave and the clock has one width, so each diffusion strip has one
height. The kit's sg13g2_dfrbpq_1 uses 0.42 um for its feedback and clocked devices, and 0.74 um NMOS and
1.0 to 1.12 um PMOS for its inverters.

Layout
------

The cell is 16 sites wide (7.68 um, 38.71 um2). Each row holds three diffusion strips, and every NMOS strip
has its PMOS strip in the same columns:

=======  ==============  ============================================================================
strip    x (um)          sources, drains and gates, left to right
=======  ==============  ============================================================================
master   0.21 to 3.17    mb, M5 (m), VSS, M1 (D), a1, M2, m, M4, a2, M3 (mb), VSS, C1 (CLK), cn
slave    3.44 to 6.40    cp, C2 (cn), VSS, S1 (m), a3, S2, s, S4, a4, S3 (sb), VSS, S5 (s), sb
output   6.61 to 7.42    VSS, output inverter (sb), Q
=======  ==============  ============================================================================

The NMOS of the master and the slave lie between 0.71 and 1.35 um and their PMOS between 3.33 and 4.33 um.
The output inverter's devices reach down to 3.21 um and up to 1.45 um. The master's strip ends with C1 and
the slave's begins with C2, so that both clock drains stand in the middle of the cell, next to the clock
gates of M4 and S2 that use them most.

A clocked inverter's clock device takes one phase on its NMOS and the other on its PMOS, in one column. M2
and S4 take cn on the NMOS and cp on the PMOS. Their NMOS gates run down into a GatPoly line under the NMOS
row (y = 0.22 to 0.35 um), which C2's gate also joins, and their PMOS gates run up into a GatPoly line over
the PMOS row (y = 4.69 to 4.82 um). The lower line is the reason why the NMOS row starts at 0.71 um and not
at the template's 0.48 um. The upper line comes down the 0.27 um gap between the master's and the slave's
strips to a contact on the cp lane. M4 and S2 take cp on their NMOS and cn on their PMOS. Their NMOS gate
rises to a contact on the lowest lane and their PMOS gate comes down to one on the third, so the two pieces
of GatPoly in that column never meet. M4 stands 0.31 um from M3 and S2 from S1, so the contacts of each
such pair move 0.09 um away from each other, which keeps their GatPoly pads apart.

Five Metal1 lanes run between the rows, 0.365 um apart, so that a Via1 pad on one lane clears a wire on the
next:

========  =======================================================================================
y (um)    nets
========  =======================================================================================
1.62      D pin, and cp from M4's NMOS gate through the gap contact and cp's riser to S2's NMOS gate
1.985     mb from its riser to M3's gate, and sb from S3's gate through the sb column to the output gate
2.35      cn from M4's PMOS gate through cn's riser and C2's gate to S2's PMOS gate
2.715     m from M5's gate through its riser to S1's gate, s from its riser to S5's gate, and Q pin
3.08      CLK pin
========  =======================================================================================

The drains of m, mb, s, cn and cp join their NMOS to their PMOS on vertical Metal2 on the tracks at
x = 1.68, 0.24, 5.04, 3.12 and 3.60 um, because lanes cross them. The drains of sb and Q join on Metal1
columns, which no lane crosses. There is no horizontal Metal2. A router can cross the cell on 11 of its 16
Metal2 tracks, counted by ``python -m skordel.tracks --cell skordel_dff_1``.

=====  ===========================================================================
pin    shape
=====  ===========================================================================
D      Metal1 bar at y = 1.62 um from x = 0.575 to 1.345 um, over the tracks at
       x = 0.72 and 1.20 um
CLK    Metal1 bar at y = 3.08 um from x = 2.015 to 2.895 um, over the tracks at
       x = 2.16 and 2.64 um
Q      Metal1 bar at y = 2.715 um from x = 6.815 to 7.585 um, over the tracks at
       x = 6.96 and 7.44 um
=====  ===========================================================================

The storage nodes are labelled m, mb, s and sb on Metal1, on each node's NMOS drain column. The schematic
has no subcircuit instances, so ``signoff extract`` gives the flat netlist the same four names, and the
upset bench can strike them by name. The master's nodes hold the bit while CLK is high and the slave's
while CLK is low, so a strike has to be judged at both clock levels.

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the 16-site drawing, except the tracks,
which are counted on the drawn cell, and the access points, which ``make pinaccess`` takes from the router
on the sampler block.

================================  ==========================================================  =================
figure                            value                                                       run
================================  ==========================================================  =================
area                              38.71 um2, against the goal of 48.99 um2 (sg13g2_dfrbpq_1)  signoff goals
kit's DRC                         no violation, alone and beside every cell in every flip     signoff drc,
                                                                                              abutment
LVS                               26 devices and 5 ports match                                signoff lvs
wiring capacitance                10.79 fF                                                    signoff pex
against the kit's cells           differs from all 168                                        signoff original
logic against the Verilog model   Q agrees in 48 steps at tt and at ss                        signoff logic
sampler block                     two instances, one in each row orientation, routed with     signoff routed
                                  DRC and LVS clean
router access points on Metal1    D 6, CLK 10, Q 6, no pin without access                     make pinaccess
Metal2 tracks a router can cross  11 of 16                                                    skordel.tracks
================================  ==========================================================  =================

The goal is the area of the kit's sg13g2_dfrbpq_1, which also has a reset, and our cell takes 0.79 of it.
The height row reads 5.65 um, because signoff measures the bounding box of every layer, where the rails and
the NWell reach past the 5.04 um boundary, and it stays in signoff/pending with a 'tool:' reason as for the
other cells.

The upset bench strikes one storage node at a time with equal charges bisected from 0 to 100 fC to 0.5 fC
(50 ps fall time), at each resting CLK level on the stage that holds there, for both stored values
(``signoff run signoff/skordel.toml``, bench seu_dff, on the extracted netlist).

============  ==================================  ==================================
corner        least charge that holds, master     least charge that holds, slave
============  ==================================  ==================================
tt            15.63 fC (m, storing 0)             13.28 fC (s, storing 1)
ss            12.11 fC (m, storing 0)             10.16 fC (s, storing 1)
============  ==================================  ==================================

The stretch row dff_node_qcrit records the lesser, 13.28 fC at tt and 10.16 fC at ss, about half of a
DICE latch's pair charge (26.95 and 20.31 fC), while no single node of the DICE cells flips up to 1000 fC.

The cell's timing, setup and hold are not measured yet. The characteriser has flip-flop arcs, but the build
leaves the flip-flops out of the Liberty for now (the Makefile's UNTIMED), so signoff's liberty and arcs
items for the cell stand in signoff/pending, and the cell is missing from the comparison with the kit's
cells, which reads our Liberty.
