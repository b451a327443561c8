skordel_dicelatch_1
===================

A DICE latch that is transparent while LOAD is high. Four storage nodes hold one bit: x1 and x3 carry D,
x2 and x4 its complement. MPi pulls xi up and is gated by x(i-1), MNi pulls it down and is gated by
x(i+1), indices modulo 4. A strike on one node is corrected by the other three, so only charge collected
on both nodes of a sensitive pair, (x1, x3) or (x2, x4), can flip the cell.

Ports
-----

====  ==========  ==========================================================
pin   direction   function
====  ==========  ==========================================================
D     input       data, taken while LOAD is high
LOAD  input       write strobe, active high
Q     output      stored value
VDD   supply      1.2 V
VSS   ground
====  ==========  ==========================================================

D and LOAD also run on Metal2 inside the cell, and that Metal2 is part of their LEF pins.

Circuit
-------

Each storage node is written through its own NMOS pass device gated by LOAD, and each pass device has
its own driver (w1 to w4). No net but the supplies joins the two nodes of a pair through a channel, so a
node struck below ground can only pull on its own driver. x2 and x4 take the complement of D through one
inverter each. x1 and x3 take D through two, and the first inverters (dn and dm) are separate: with one
shared input inverter, a strike on its output during a write reached both nodes of a pair and kept the
old value (design review U1).

Besides the named pairs, an NMOS drain at 1 and the PMOS drain at 0 of the node before it round the loop
(x1 with x4 while the cell stores 1, and so on) flip the loop together, because each strike turns off a
device that holds the other node. These mixed pairs are held to the same 2 um separation.

Q comes from a C-element on x2 and x4, which drives cn to D while the two nodes agree, and two inverters
(ck, then Q). A strike on one storage node holds x2 and x4 apart for less than a nanosecond, and cn
floats for that time. The first latch held cn with a long-channel keeper (L = 2 um), which loaded ck with
about 2.5 um2 of gate and took 225 ps of the D to Q delay. As a hand estimate, an off device at ss and 125 C
leaks a few nA, which moves the few fF on cn by a few millivolts in a nanosecond, so the revision has no
keeper. Strikes on the output stage itself
(cn, ck and the C-element's inner nodes) can still move Q, and they are not counted yet.

============================  =======  =======
devices                       NMOS     PMOS
============================  =======  =======
storage MN1 to MN4, MP1 to 4  0.74 um  1.2 um
pass devices MT1 to MT4       0.74 um
write drivers W1 to W4        0.74 um  0.84 um
input inverters DN, DM        0.74 um  1.12 um
C-element                     0.74 um  1.5 um
ck inverter K                 0.74 um  1.12 um
output                        0.74 um  1.12 um
============================  =======  =======

The storage widths set the pair critical charge, which must stay above 15 fC at ss.

Revision
--------

The first drawing (48 sites) was 2.8 times slower than sg13g2_dlhq_1 at tt. We tried four schematics
with ``python tools/latch_variants.py`` (netlists in cells/skordel_dicelatch_1/variants/ and the drawn
schematic), each on the schematic netlist beside the kit's schematic netlist of sg13g2_dlhq_1 (LOAD high,
100 ps ramp on D, 5 fF on Q, 50 % points), and with the project's upset bench at ss. The ratio is the
greater of the rising and the falling ratio.

==============  ===========  =====  ===========  =====  =======  ========  ====================
variant         tt delay     ratio  ss delay     ratio  pair     mixed     single-node flips,
                rise, fall   tt     rise, fall   ss     at ss    at ss     Q glitches at ss
==============  ===========  =====  ===========  =====  =======  ========  ====================
keeper (first)  558, 566 ps  3.26   854, 888 ps  3.37   17.6 fC  7.4 fC    0, 0
sharedinput     263, 264 ps  1.52   409, 407 ps  1.54   17.6 fC  7.4 fC    0, 0
clocked         277, 279 ps  1.60   426, 422 ps  1.60   18.8 fC  8.2 fC    0, 0
drawn           263, 285 ps  1.64   408, 442 ps  1.68   17.6 fC  7.8 fC    0, 0
==============  ===========  =====  ===========  =====  =======  ========  ====================

Dropping the keeper gave most of the speed. The shared-input variant was the fastest and the smallest on
paper, but it fails U1 and needs a C-element on x1 and x3, which sit at the outer ends of the two rings.
The clocked-inverter write (two stacked devices a node, sized 0.74 and 1.2 um like the storage devices,
narrower ones not tried) was slower and adds four devices. The drawn circuit keeps the first latch's input
inverters and C-element inputs, so its wiring stays close to the first drawing's.

Layout
------

The cell is 43 sites wide (20.64 um, 104.03 um2). From left to right it holds the D and LOAD pins with
the inverter DN and driver W1, the left guard ring, the drivers W4, DM and W3, the right guard ring, and
the output section with W2, the C-element, K and the output inverter.

The left ring holds MN1 and MN4 with their pass devices, the right ring MN3 and MN2, so MN1 and MN3 sit
in separate rings and so do MN2 and MN4. Each ring's strip reads w, T, x, MN, VSS, MN, x, T, w, and the
PMOS above it are split so that each drain sits over its NMOS drain. The VSS source in the middle of each
strip is 0.83 um wide, which keeps the NMOS drain of x1 2 um from the PMOS drain of x4 (and x3 from x2).

=========================================  ==============  ==============
section                                    first drawing   revision
=========================================  ==============  ==============
D and LOAD pins, DN, W1                    6.3 sites       6.3 sites
left ring                                  8.9 sites       8.9 sites
W4, DM, W3                                 7.7 sites       7.7 sites
right ring                                 8.9 sites       8.9 sites
W2, C-element, keeper or K, output, edge   16.2 sites      11.2 sites
total                                      48 sites        43 sites
=========================================  ==============  ==============

The four nets that cross between the halves, and LOAD and D, still run on horizontal Metal2:

=====  ============
net    Metal2 y
=====  ============
x2     1.03 um
x4     1.44 um
LOAD   1.85 um
x3     2.54 um
x1     2.95 um
D      3.36 um
=====  ============

A router can cross the cell on 6 of its 43 Metal2 tracks (11 of 48 before), counted by
``python -m skordel.tracks --cell skordel_dicelatch_1`` as the tracks whose 0.2 um wire keeps 0.21 um
from every Metal2 shape of the cell. This is the open item
unbuilt:layout:dicelatch_compact in signoff/pending.

What holds the cell wider than 30 sites is this wiring rather than the devices. A floor plan with the
drivers inside the rings (VSS, NW, w, T, x, MN, VSS, MN, x, T, w, NW, VSS in each ring), the PMOS of x2
above the left ring and of x4 above the right ring, the input inverters at the two ends and the output
stage between the rings adds up to 14.29 um, which is 30 sites. Every mixed pair then lies across the two
rings, so the VSS sources shrink to 0.38 um. In it, D and LOAD reach both ends of both rings, and x2 and
x4 cross from one ring to the other, so four nets run across the rings. Between the ring tops (1.96 um)
and the PMOS (2.83 um) there is room for two Metal1 lanes, and each drain that rises from an NMOS to a
PMOS cuts the lanes, unless it rises on Metal2. That plan has not been drawn.

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the extracted netlist, except the area and
tracks, which are taken from the drawn cell.

=====================================  ============  ============  =============================
figure                                 tt            ss            run
=====================================  ============  ============  =============================
D to Q rise, fall (5 fF)               279, 310 ps   443, 494 ps   signoff bench delay_dicelatch
sg13g2_dlhq_1 rise, fall, extracted    207, 182 ps   318, 280 ps   signoff bench delay_dicelatch
delay ratio to sg13g2_dlhq_1           1.71          1.77          signoff spec, dicelatch_delay_ratio
single-node flips, 48 strikes          0             0             signoff spec, seu_dicelatch
Q glitches in the same strikes         0             0             signoff spec, seu_dicelatch
pair critical charge, 50 ps            26.56 fC      20.31 fC      signoff spec, seu_dicelatch
mixed pair critical charge, 50 ps      13.28 fC      9.77 fC       signoff spec, seu_dicelatch
least pair drain separation            7.36 um                     signoff spec, pairs_dicelatch
least mixed pair drain separation      2.03 um                     signoff spec, pairs_dicelatch
area                                   104.03 um2                  signoff lvs
Metal2 tracks a router can cross       6 of 43                     skordel.tracks on the cell
=====================================  ============  ============  =============================

The first drawing gave 593 and 605 ps at tt in the same bench. The mixed pairs miss the 15 fC that the
named pairs meet, and stay in signoff/pending with the reason (design review T1). The area is over the
goal of 61.68 um2, twice the kit's sg13g2_dlhq_1, which lies below this template's lower bound of 26
sites at today's widths (design review T4), and stays in signoff/pending. Liberty, timing and the
datasheet come with the characteriser.
