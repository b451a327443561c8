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

Q's Metal2 riser inside the cell is part of its LEF pin; D and LOAD are Metal1 bars.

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

The cell is 36 sites wide (17.28 um, 87.09 um2). The NMOS row holds, left to right:

==========  ===========================================================  =====
section     diffusion strips, left to right                              sites
==========  ===========================================================  =====
A           dn, DN, VSS, W1, w1                                          3.41
ring L      w1, MT1, x1 / x1, MN1, VSS, MN4, x4 / x4, MT4, w4, W4, VSS   10.74
M           VSS, C-element, cn, with PW4 over the space before it        2.90
K, Q        ck, K, VSS, Q inverter, Q                                    3.19
space       PW2 above it                                                 1.72
ring R      VSS, W2, w2, MT2, x2 / x2, MN2, VSS, MN3, x3 / x3, MT3, w3   10.63
B           w3, W3, VSS, DM, dm                                          3.43
total                                                                    36
==========  ===========================================================  =====

Each guard ring holds every NMOS drain of its two nodes: the two storage NMOS in the middle strip and
the two pass devices in strips of their own at its ends. The drains of one node face each other across
the 0.21 um gap between two strips and join on Metal1 below the lanes. The drivers W4 and W2, whose
drains w4 and w2 stand between the rings in the shared-well floor plan's middle, share their strips with
MT4 and MT2 inside the rings (design review X1); W1 and W3 stand at the cell's two ends, and w1 and w3
cross the ring walls at the same height as the storage drains. MN1 and MN4 with MT1 and MT4 sit in the
left ring, MN2 and MN3 with MT2 and MT3 in the right ring. The PMOS of x1 and x2 stand over the left ring
and those of x3 and x4 over the right ring, so every mixed pair lies across the two rings (9.49 um at
least) and the VSS sources keep the least width. The pairs of an NMOS at 1 with the PMOS at 0 of the node
after it (MN1 with MP2, MN3 with MP4) stand 1.91 um apart over one ring. They are not held to the pair
separation: such a pair pushes the two nodes apart against the loop, and a reviewer's strikes found no
flip at 64 fC with 50 ps or 500 fC with 200 ps at tt and ss (design review X5).

The pair check also finds each guard ring as a hole in the substrate tie Activ, which the VSS tie stripe
closes below (a tie that holds no contact makes no ring), and counts the pairs whose NMOS drains do not sit
in separate rings (row dicelatch_pair_rings,
at most 0). It measures the diffusions of the storage nets only. The driver drains reach a storage
node only through an off pass device, so they are left out: w2 and w4 stand 5.97 um apart and w4 6.48 um
from x2, and a reviewer's strikes needed 51.5 to 53.9 fC on w4 with x2 and 238 to 252 fC on w2 with w4
at tt, against 26.95 fC for x2 with x4 (design review Y1). NW1 and NW3 stand outside the rings at the
cell's ends, 10.05 um from the other pair node's drains, and 2 pC on w1 or w3 did not flip the latch
(design review Y2). The bench does not strike the driver nodes yet (unbuilt:bench:driver_node_strikes).

Wiring:

* D runs on GatPoly above all the PMOS (y = 4.69 to 4.82 um), which end at 4.33 um. The gates of DN,
  PW4, PW2 and DM run straight up into it. PW4's and PW2's gates also run down to the gate row at 1.44 um
  in the spaces beside the rings, where Metal1 takes D over the ring walls to the contacts of NW4 and
  NW2. The extraction carries capacitance only. With the kit's 7.0 ohm a square for silicided GatPoly
  (rsh_rsil in its cornerRES.lib), the far gates (DM) sat 0.69 and 0.84 kohm from the D pin in the 31-site
  drawing, which on about 4 fF is 3 ps at most. Its delay deck, rerun at tt with these resistances in
  series with each of the eight D gates, gave 287.0 and 310.3 ps against 286.1 and 309.3 ps without them.
* LOAD, x4 and x2 cross the cell on Metal1 lanes at y = 1.815, 2.18 and 2.545 um; x1 and x3 use a short
  lane at 2.91 um over their own ring, and cn reaches K on the same height. The lanes are 0.365 um apart,
  so that a Via1 pad on one lane clears the next. Each pass device gate rises from its contact inside
  the ring to the LOAD lane.
* Every drain that joins an NMOS to a PMOS across the lanes (w2, w4, cn, ck, Q and the storage nodes),
  and the stub from each storage NMOS gate inside a ring, runs on vertical Metal2 on a Metal2 track.
  There is no horizontal Metal2.

A router can cross the cell on 21 of its 36 Metal2 tracks (6 of 43 in the drawing before), counted by
``python -m skordel.tracks --cell skordel_dicelatch_1`` as the tracks whose 0.2 um wire keeps 0.21 um
from every Metal2 shape of the cell.

=====  ===========================================================================
pin    shape
=====  ===========================================================================
D      Metal1 bar at y = 1.44 um from NW4's contact in ring L to PW4's gate, over the
       tracks at x = 6.00 and 6.48 um
LOAD   the LOAD lane, with Via1 landings at x = 2.16 and 2.64 um
Q      Metal1 bar at y = 2.91 um over the tracks at x = 9.36 and 9.84 um, and the
       Metal2 riser of Q on the first of them
=====  ===========================================================================

The two drawings before held the pass devices in the rings sharing one strip with the storage NMOS (w, T,
x, MN, VSS, MN, x, T, w), the drivers in strips of their own, and ran x1 to x4, LOAD and D across the cell
on six horizontal Metal2 wires. Their sections:

=========================================  =============  ==============
section                                    first drawing  first revision
=========================================  =============  ==============
D and LOAD pins, DN, W1                    6.3 sites      6.3 sites
left ring with MT1 and MT4                 8.9 sites      8.9 sites
W4, DM, W3                                 7.7 sites      7.7 sites
right ring with MT3 and MT2                8.9 sites      8.9 sites
W2, C-element, keeper or K, output, edge   16.2 sites     11.2 sites
total                                      48 sites       43 sites
=========================================  =============  ==============

What holds the cell wider than 30 sites is the wiring of the rings. In one shared strip (w, T, x, MN,
VSS, MN, x, T, w) every gate contact of a ring sits in the one row at 1.44 um, 0.51 um apart, so a storage
drain between two of them can leave only on Metal2, and two Metal2 risers cannot stand on neighbouring
columns with a gate stub between them. A ring that holds the pass devices therefore needs them in strips
of their own, which costs 1.02 um a ring over one shared strip (a 0.21 um gap and a second end region at
each side). A drawing with the pass devices and drivers outside the rings came to 31 sites and was given up because it
left the pass device drains of x2 and x4 in one open patch of substrate (design review W1). A plan with
every driver in one shared strip per ring (VSS, NW, w, T, x, MN, VSS, MN, x, T, w, NW, VSS) adds up to
14.29 um (30 sites), but its LOAD contacts enclose the contacts of the two storage gates, which must also
leave the ring upward, and the four Metal1 lanes do not suffice for that.

The other two layouts
---------------------

skordel_dicelatchiso_1 and skordel_dicelatch2_1 are drawn from this schematic with the pieces of this
generator (skordel/cells/dice.py). What each must solve was first worked out on paper:

* Isolated wells. Each well ends at or below 4.03 um and keeps 0.62 um from the side edges, so every PMOS
  lies between 2.83 and 3.72 um (0.89 um). The 1.2, 1.12 and 1.5 um PMOS fold into two fingers, which
  makes 24 PMOS gates against 18 NMOS gates. Two shared diffusions of 12 gates (6.42 um each), a contacted
  ntap in each well, 1.24 um between the wells and 0.93 um at each side edge add up to about 17.0 um,
  so the NMOS row of this drawing (16.88 um with its margins) sets the width: 36 sites, 87 um2 against
  the goal of 77.10 um2.
  Folded storage PMOS end 0.6 um below 3.72 um, so a gate contact at 2.91 um no longer clears them; the
  finger that takes a lane contact can be 0.59 um and its twin 0.61 um, joined over the PMOS on GatPoly.
  The drawing came to 38 sites: a neighbour's well reaches 0.24 um into the cell, so the wells stand
  0.86 um from the side edges, and each single-finger driver must end a diffusion, which takes three
  PMOS strips instead of two (skordel_dicelatchiso_1 document, Layout). The interleaved slice is not
  drawn yet.
* Interleaved slice. With the other bit's devices between the two halves of each pair, some section of
  the slice holds one bit's ring under the other bit's crossings: LOAD, that bit's x1, x2 and x4, and the
  other bit's x2 and x4, six Metal1 nets against the four lanes this template leaves over a ring beside
  the GatPoly line of D. The drawing frees two more lanes by giving the PMOS of the crossed sections one
  contact each, near their top, and takes the second bit's D across two rings on GatPoly above their top
  walls (skordel_dicelatch2_1, Wiring).

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the extracted netlist of the 36-site
drawing, except the area and tracks, which are taken from the drawn cell.

===========================================  ============  ============  =============================
figure                                       tt            ss            run
===========================================  ============  ============  =============================
D to Q rise, fall (100 ps ramp on D, 5 fF)   295, 319 ps   467, 506 ps   signoff bench delay_dicelatch
sg13g2_dlhq_1 rise, fall, extracted          207, 182 ps   318, 280 ps   signoff bench delay_dicelatch
delay ratio to sg13g2_dlhq_1                 1.75          1.81          signoff spec, dicelatch_delay_ratio
single-node flips, 48 strikes                0             0             signoff spec, seu_dicelatch
Q glitches in the same strikes               0             0             signoff spec, seu_dicelatch
pair critical charge, 50 ps                  26.95 fC      20.31 fC      signoff spec, seu_dicelatch
mixed pair critical charge, 50 ps            12.89 fC      9.77 fC       signoff spec, seu_dicelatch
least pair drain separation                  6.99 um                     signoff spec, pairs_dicelatch
least mixed pair drain separation            9.49 um                     signoff spec, pairs_dicelatch
pairs not in separate guard rings            0                           signoff spec, dicelatch_pair_rings
area                                         87.09 um2                   signoff lvs
Metal2 tracks a router can cross             21 of 36                    skordel.tracks on the cell
===========================================  ============  ============  =============================

The 43-site drawing gave 279 and 310 ps at tt, 26.56 and 20.31 fC for the pairs and 13.28 and 9.77 fC for
the mixed pairs in the same benches; the 31-site drawing without rings round its pass devices gave 286
and 309 ps, 25.78 and 19.53 fC and 12.50 and 9.38 fC. The least pair separation is that of the x2 and x4
NMOS drains, with the output stage between the rings. The mixed pairs miss the 15 fC that the named pairs
meet, and stay in signoff/pending with the reason (design review T1). The area is 1.41 times the goal of
61.68 um2 (twice the kit's sg13g2_dlhq_1), which lies below this template's lower bound of 26 sites at
today's widths (design review T4), and stays in signoff/pending. Liberty, timing and the datasheet come
with the characteriser.
