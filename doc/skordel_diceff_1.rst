skordel_diceff_1
================

A rising-edge flip-flop whose master and slave are both DICE latches with the latch's output stage. The
master is transparent while CLK is low and the slave while CLK is high, so D is taken on the rising edge
of CLK and Q holds it until the next one. Each stage keeps its bit in four storage nodes, and only charge
collected on both nodes of one of its sensitive pairs, (x1, x3) or (x2, x4), can flip it.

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

Q's Metal2 riser inside the cell is part of its LEF pin; D and CLK are Metal1 bars.

Circuit
-------

The schematic instantiates skordel_dicelatch_1 twice and adds a clock inverter:

============  ======  ======  ======  ===============================================
instance      D       LOAD    Q       role
============  ======  ======  ======  ===============================================
Xm            D       clkb    mq      master, transparent while CLK is low
Xs            mq      CLK     Q       slave, transparent while CLK is high
MNCLK, MPCLK  CLK             clkb    clock inverter, 0.74 um NMOS and 1.12 um PMOS
============  ======  ======  ======  ===============================================

``signoff extract`` flattens the instances, so the storage nodes of the extracted netlist are xm_x1 to
xm_x4 and xs_x1 to xs_x4. The layout labels them on Metal1 by those names. The device sizes and the
write path of both stages are the latch's (the latch document, Circuit).

The master keeps the latch's C-element and output inverters, as the slave does. While CLK is high the
slave is transparent and passes whatever the master drives. A strike on one master node holds x2 and x4 of
the master apart for less than a nanosecond, and during that time the C-element leaves mq floating at its
old level instead of passing the strike on to the slave. mq drives the slave's input inverters DN and DM
and its drivers W2 and W4, 6.9 um of gate in all.

On the rising edge the slave opens as CLK rises, and the master closes one inverter delay later, when
clkb falls. A change of D in that overlap would still have to cross the master's input inverter, pass
device, loop and output stage before it reached the slave. Setup, hold and clock to Q are not
characterised yet, because the characteriser covers latches only.

Layout
------

The cell is 74 sites wide (35.52 um, 179.02 um2). The master stands where the latch stands in its own
cell, and the slave is the latch moved by 38 sites, so both stages keep the latch's tracks. The NMOS row
holds, left to right:

==============  ================  =====  ==============================================================
section         x (um)            sites  drawn as
==============  ================  =====  ==============================================================
master          0 to 17.165       35.76  the latch's A, ring L, output stage, PW2, ring R and B; PW2,
                                         ring R and B have their PMOS contacts in one row near their
                                         top, as the slice's ring R0 and B0 do
clock inverter  17.165 to 18.345  2.46   clkb, NCLK, VSS
slave           18.345 to 35.52   35.78  the latch's sections, with dn and w1 of A on Metal2 as in the
                                         slice's A1
total                             74
==============  ================  =====  ==============================================================

As in the latch document, each strip counts half of the 0.21 um gap beside it. The inverter's strip is
0.81 um, and it stands 0.025 um further right than the least Activ space, so that the Metal1 of clkb's
contacts keeps 0.18 um from the Via1 pad of dm's riser. The slave then starts on the latch's track phase,
which leaves 0.135 um after the inverter.

The cell holds four guard rings, the latch's two in each stage. In each stage the left ring holds MN1,
MN4, MT1, MT4 and W4 and the right ring MN2, MN3, MT2, MT3 and W2, so the NMOS drains of x1 and x3 of a
stage stand in separate rings, and so do those of x2 and x4. The distances between the drains of one
stage are the latch's. The two stages' nodes are not pairs of each other, since each stage holds its own
bit.

Wiring
------

Each stage is wired as the latch (the latch document, Layout): LOAD at 1.815 um, x4 at 2.18 um, x2 at
2.545 um, x1, x3 and cn at 2.91 um, and D on GatPoly above the PMOS. Three nets join the stages:

====  ===========================================================================================
net   route
====  ===========================================================================================
mq    the master's Q PMOS drain at 3.64 um, under the PMOS of PW2, ring R and B, down on Metal2 at
      x = 16.56 um to 2.91 um, on to a gate contact on the slave's DN, whose gate carries it up to
      the slave's GatPoly line above the PMOS; the slave's D bar at 1.44 um from NW4 to PW4 is
      inner wiring
clkb  the master's LOAD lane at 1.815 um, on over B to x = 16.08 um, up on Metal2 to 2.545 um and
      on to the Metal2 riser that joins the inverter's drains at x = 17.52 um
CLK   the slave's LOAD lane at 1.815 um, which starts at the inverter's gate contact
====  ===========================================================================================

The master's PW2, ring R and B take their PMOS contacts in the row at y = 4.06 to 4.22 um, as the slice
does where both of its bits cross, so that mq passes under them. The slave's A has dn and w1 on Metal2
risers, so that CLK and mq pass over it on Metal1.

=====  ===========================================================================
pin    shape
=====  ===========================================================================
D      Metal1 bar at y = 1.44 um from NW4's contact in the master's ring L to PW4's
       gate, over the tracks at x = 6.00 and 6.48 um, as in the latch
CLK    the slave's LOAD lane at y = 1.815 um, with Via1 landings at x = 18.00 and
       18.96 um
Q      Metal1 bar at y = 2.91 um over the tracks at x = 27.60 and 28.08 um, and the
       Metal2 riser of Q on the first of them
=====  ===========================================================================

A router can cross the cell on 37 of its 74 Metal2 tracks, counted by
``python -m skordel.tracks --cell skordel_diceff_1``.

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the 74-site drawing, except where the run
column names another command.

=====================================  ==============================  ==========================================
figure                                 value                           run
=====================================  ==============================  ==========================================
DRC, kit deck                          no violation                    signoff drc
LVS against the schematic              66 devices and 5 ports match    signoff lvs
function against the Verilog model     48 steps agree at tt and ss     signoff logic
abutment, routed sampler               pass                            signoff abutment, signoff routed
wiring capacitance                     50.66 fF                        signoff pex
area                                   179.02 um2                      signoff lvs
least pair drain separation            6.99 um                         skordel.pairs, see below
least mixed pair drain separation      9.49 um                         skordel.pairs, see below
pairs not in separate guard rings      0 of 4, in 4 rings              skordel.pairs, see below
pin access in the routed sampler       no miss; D 6 and CLK 8 Metal1,  ``make pinaccess``
                                       Q 14 Metal2 access points
Metal2 tracks a router can cross       37 of 74                        skordel.tracks on the cell
=====================================  ==============================  ==========================================

The pair check and the upset bench read the cell's storage description in skordel.storage, which names
xm_x1 to xm_x4 (the master, holding while CLK is high) and xs_x1 to xs_x4 (the slave, holding while CLK is
low). The least pair separation is that of x2 and x4 NMOS drains of each stage, with the output stage
between the rings, as in the latch.

The upset bench writes the flip-flop with a CLK edge, leaves CLK high or low, moves D to the other value
and strikes only the stage that holds at that level, as the latch is struck; each figure is the worse of
the two levels (``signoff run signoff/skordel.toml``, bench seu_diceff, on the extracted netlist).

=====================================  ===========  ===========
figure                                 tt           ss
=====================================  ===========  ===========
single-node flips, 48 strikes a level  0            0
Q glitches in the same strikes         0            0
pair critical charge, 50 ps            26.95 fC     20.31 fC
mixed pair critical charge, 50 ps      12.89 fC     9.77 fC
=====================================  ===========  ===========

Both stages give the latch's figures at both levels, because each is the latch's own drawing. The mixed
pairs fall short of the project's 15 fC as the latch's do, and that row stays in signoff/pending.

The bench strikes the storage nodes only, and a reviewer flipped the cell through two other nets (design
review Z5 and Z6): 32.23 fC on the clock inverter's output clkb at ss while CLK rests high, which opens the
master while the slave is transparent, and 60 fC on mq, the master's output, 0.2 to 0.5 ns before CLK
falls, because mq writes all four slave nodes. So the cell is not yet hard against single strikes on every
node, whatever the rows above read. Both stay open in signoff/pending until the clocking and the
stage-to-stage wiring are redesigned and the bench strikes those nets.

The area is 1.83 times the goal of 97.98 um2 (twice the kit's sg13g2_dfrbpq_1), which lies below the 72
sites of two latches, and the goal stays in signoff/pending.

Not measured yet: setup, hold and clock to Q. The characteriser has flip-flop arcs (skordel/characterise,
flipflop), but the build leaves both flip-flops out of the Liberty for now (the Makefile's UNTIMED), so
signoff's liberty and arcs checks list the cell as missing; those rows are in signoff/pending with the
reason.
