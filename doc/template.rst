Cell template
=============

Every Skordel cell is drawn on one template for sg13_lv devices at 1.2 V. It is taller than the kit's
3.78 um cells because the storage cells need guard rings inside the NMOS band and a routing channel above
them. skordel/template.py holds every number below, and the generators take the kit's rules from the
c4m-pdk-ihpsg13g2 technology object, so no rule value is typed in a generator. The numbers were confirmed
by the kit's DRC, run through ``signoff run signoff/skordel.toml`` on skordel_dicelatch_1, skordel_tap_1
and skordel_fill_1, alone and abutted in every flip.

Frame
-----

=====================  ============================================================================
item                   value
=====================  ============================================================================
height                 5.04 um, 12 Metal1 tracks of 0.42 um
site                   skordel_site, 0.48 um x 5.04 um, symmetry Y, class CORE
width                  a whole number of sites
Metal1 tracks          horizontal, y = 0.21 + 0.42 k
Metal2 tracks          vertical, x = 0.24 + 0.48 k, so no track lies on a cell edge
rails                  VSS and VDD on Metal1, 0.44 um wide, centred on the bottom and top edges
substrate tie          Activ 0.30 um wide centred on the bottom edge, edge to edge, pSD 0.03 um around it
                       (also 0.03 um past the side edges), one contact under every Metal2 track
well tie               Activ 0.30 um wide centred on the top edge, edge to edge, contacted likewise
NWell                  from y = 2.52 um to 0.39 um above the top edge, 0.24 um past each side edge
pSD                    from y = 2.52 um to 4.86 um, ending exactly at the side edges
=====================  ============================================================================

The NWell reaches 0.39 um past the top edge, so a flipped row above shares one well, and 0.24 um past the
sides, which keeps the well tie enclosed by NW.e at a row end. The pSD of the PMOS band stops at the side
edges without an overhang: abutted cells then join it seamlessly, while a cell with an N+ tie beside its
edge keeps pSD.d1 (0.03 um) to its neighbour's pSD.

Vertical budget
---------------

=====================  ===============  ===========================================================
band                   y (um)           set by
=====================  ===============  ===========================================================
VSS rail               -0.22 to 0.22
NMOS gates             0.48 to 2.21     pSD.j (0.30 um from the tie's pSD), NW.d (0.31 um to NWell)
NWell and PMOS pSD     from 2.52
PMOS diffusion         2.83 to 4.56     NW.c (0.31 um inside NWell), pSD.i (gate 0.30 um inside pSD)
well tie               4.89 to 5.19     pSD.d1 (0.03 um from the pSD edge at 4.86)
VDD rail               4.82 to 5.26
=====================  ===============  ===========================================================

The band between the NMOS and PMOS diffusions is the routing channel. Gate contacts there keep Cnt.e
(0.14 um) from either diffusion.

Side margins
------------

A neighbour of any cell may be skordel_tap_1, whose substrate tie fills its whole site. Every cell
therefore keeps its NMOS diffusion 0.21 um from a side edge (Act.b) and its NMOS gates 0.33 um (pSD.j
from the tie's pSD, which overhangs by 0.03 um). PMOS diffusion keeps 0.18 um, because the cell's own
pSD ends at the edge and must enclose it by pSD.c on its own, before any neighbour is placed.

Pins
----

Signal pins are horizontal Metal1 bars. Each must cross at least two Metal2 tracks with room for a legal
Via1 on each: the via is 0.19 um square, and Metal1 encloses it by 0.01 um on two opposite sides and
0.05 um on the other two. A bar 0.21 um high therefore reaches from 0.145 um before one track to 0.145 um
past the next. tests/test_pinrule.py holds every pin of every committed LEF to this rule with
skordel/pinrule.py. Where a pin net also runs on Metal2 inside a cell, that Metal2 is part of the LEF pin.

Taps
----

Every cell ties its own well and substrate along both rails, as the kit's cells do, so no placement rule
on tap distance is needed and the latch-up rules (LU.a and its neighbours) hold by construction. We chose
this over tapless cells because a radiation environment adds single-event latch-up, and ties along every
rail keep the well potential steady after a strike.

skordel_tap_1 is the row-end cell of every block. It widens the substrate tie into a column the full
width of its site, up to y = 2.18 um, so that two abutted taps merge. Its well tie is the stripe alone:
an N+ column in the PMOS band would sit closer than pSD.d1 to the pSD of the neighbour.

Guard rings
-----------

The storage NMOS of a DICE cell sit in contacted ptap guard rings inside the NMOS band. A ring is a
0.30 um Activ wall with 0.03 um of pSD around it, 0.21 um from the diffusion inside, with its top side at
y = 1.66 to 1.96 um and its bottom side merged into the substrate tie under VSS. Contacts sit on the tie
and at the foot of each side wall, so Metal1 and Metal2 can cross the upper walls. No point of a ring is
more than 6 um of Activ from a contact (LU.d1).

The isolated-well latch is the one exception to the frame. Its neighbours' wells reach its side edges and
the flipped row above reaches 0.39 um below its top edge, while wells closer than 0.62 um merge (NW.b).
Its two wells therefore stay 0.62 um from its neighbours' wells, which is 0.86 um from its side edges,
and end at or below y = 4.03 um, each with its own well tie. It keeps the template's well band above
4.65 um, with one tie under the VDD rail, so that its neighbours' wells stay joined across it.
The skordel_dicelatchiso_1 document (Wells and ties) gives the drawn figures.

Separation of sensitive pairs
-----------------------------

The drain diffusions of the two nodes of a sensitive pair (x1 and x3, x2 and x4) must be at least 2.0 um
apart, edge to edge, NMOS to NMOS and PMOS to PMOS. This holds in every latch layout, both stages of the
flip-flop, and between storage nodes of different TMR copies that hold one value.

A DICE loop has a second kind of pair. An NMOS drain at 1 struck low and the PMOS drain at 0 of the node
that precedes it round the loop struck high push the loop the same way (x1 with x4 and x3 with x2 while
the cell stores 1, x2 with x1 and x4 with x3 while it stores 0). These NMOS and PMOS drains keep the same
2.0 um. Any diffusion on a storage net counts as a drain, whether or not it touches a gate.

Metal2
------

Inner wiring runs on GatPoly and Metal1. Metal2 inside a cell runs only vertically, centred on a Metal2
track, so that the router's vertical Metal2 can cross the cell on every other track. In
skordel_dicelatch_1 the drains that join an NMOS to a PMOS across its Metal1 lanes and the gate stubs of
the storage NMOS rise on Metal2; 21 of its 36 tracks stay free. The LEF covers that Metal2 with OBS or,
for Q, with the pin.
