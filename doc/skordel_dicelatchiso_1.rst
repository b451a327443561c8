skordel_dicelatchiso_1
======================

The isolated-well DICE latch is the circuit of skordel_dicelatch_1, device for device and net for net,
drawn with its PMOS in two NWells instead of one. MP1 and MP2, the pull-ups of x1 and x2, stand in the
left well, and MP3 and MP4, those of x3 and x4, in the right one, so the PMOS drains of each sensitive
pair, (x1, x3) and (x2, x4), lie in different wells, and a strike that disturbs one well can reach the
PMOS of only one node of each pair. The cell corresponds to latch 5.2 of "SEU latches in IBM 130 nm
technology for SLHC/ATLAS" (slide 8).

The latch is transparent while LOAD is high. x1 and x3 carry D, x2 and x4 its complement, and Q comes
from x2 and x4 through a C-element and two inverters. The circuit, its write path and its device sizes
are described in the skordel_dicelatch_1 document (Circuit), and the schematic here is generated from
that cell's schematic with the cell renamed.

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

The pins are drawn as in the latch: D and LOAD are Metal1 bars, and Q is a Metal1 bar together with the
Metal2 riser of Q under it.

=====  ===========================================================================
pin    shape
=====  ===========================================================================
D      Metal1 bar at y = 1.44 um from NW4's contact in ring L over its right wall,
       over the tracks at x = 6.48 and 6.96 um
LOAD   the LOAD lane at y = 1.815 um, with Via1 landings at x = 2.64 and 3.12 um
Q      Metal1 bar at y = 2.91 um over the tracks at x = 10.32 and 10.80 um, and the
       Metal2 riser of Q on the first of them
=====  ===========================================================================

Wells and ties
--------------

This cell is the one exception to the template's frame (cell template document, Frame). A neighbour's
NWell reaches 0.24 um past its side edge into this cell, and the NWell of the flipped row above reaches
0.39 um below the top edge. Two wells closer than 0.62 um merge (NW.b), so each of our wells stays at
least 0.86 um from the side edges and ends at y = 4.03 um. Both wells start at the template's 2.52 um.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - set by
   * - left NWell
     - x = 1.02 to 11.205 um
     - its ntap at the left, the end of strip 2 at the right
   * - right NWell
     - x = 11.825 to 17.265 um
     - NW.b (0.62 um) from the left well, the end of strip 3
   * - NWell height
     - y = 2.52 to 4.03 um
     - the template's well edge, NW.b from the row above
   * - PMOS diffusion
     - y = 2.83 to 3.72 um
     - NW.c (0.31 um inside the well)
   * - PMOS pSD
     - y = 2.52 to 4.02 um
     - pSD.i (gate 0.30 um inside pSD)
   * - ntap
     - 0.30 x 0.64 um, two contacts
     - NW.e (0.24 um inside the well), pSD.d1 (0.03 um from pSD)
   * - top well band
     - y = 4.65 to 5.43 um, 0.24 um past each side edge
     - the template's well above 4.65 um, NW.b (0.62 um) from our wells
   * - band tie
     - 0.48 x 0.30 um, one contact under the VDD rail
     - NW.b1 (1.80 um between wells on different nets), Act.d (0.122 um2)

Each well has its own contacted ntap at its left end, joined to the VDD rail by a Metal1 column, and
there is no ntap stripe under the VDD rail. The cell still draws the template's well band along its top
edge, from 4.65 um up, which holds no PMOS. Without it the wells of two neighbours in adjacent rows met
corner to corner 0.48 um apart wherever the cell sat between them with staggered edges, and signoff's
abutment check failed NW.b there. One contact under the VDD rail ties the band, because an untied band
counts as another net and would have to keep 1.80 um (NW.b1) from our wells. The substrate tie under VSS
and the two guard rings are the latch's. signoff's abutment check places the cell beside every cell of
the library in every flip and runs the kit's DRC on the result, so the 0.86 um is checked there as well
as in the generator.

Devices
-------

The PMOS diffusion is 0.89 um high at most, so every PMOS wider than that is folded into two fingers in
parallel. signoff lvs merges parallel devices, so the schematic keeps one device each. A finger whose
gate contact sits on the top lane (y = 2.91 um) must end 0.14 um above the contact (Cnt.e), which leaves
it 0.59 um. The other finger of that device is joined to it on GatPoly above the diffusion.

.. list-table::
   :header-rows: 1

   * - device
     - schematic
     - fingers
     - gate taken from
   * - MP1, MP3
     - 1.2 um
     - 0.6 + 0.6
     - x4 lane, x2 lane, one contact a finger
   * - MP2, MP4
     - 1.2 um
     - 0.59 + 0.61
     - top lane, one contact; the fingers joined above the diffusion
   * - PC1, PC2 (C-element)
     - 1.5 um each
     - 0.75 + 0.75
     - x4 lane, x2 lane, one contact a finger
   * - PDN, PDM
     - 1.12 um
     - 0.56 + 0.56
     - D on GatPoly above the wells
   * - PK
     - 1.12 um
     - 0.56 + 0.56
     - top lane, one contact a finger
   * - PQ
     - 1.12 um
     - 0.56 + 0.56
     - one finger straight from the Q inverter's NMOS gate, the other joined above
   * - PW1 to PW4
     - 0.84 um
     - one
     - dn, D, D, dm
   * - every NMOS
     - 0.74 um
     - one
     - as in the latch

The pair check compares the gate width beside each storage node's diffusion with the schematic's, so
two fingers of 0.59 and 0.61 um on x2 count as the schematic's one device of 1.2 um.

Layout
------

The cell is 38 sites wide (18.24 um, 91.93 um2). The NMOS row keeps the latch's floor plan and its
sections, with ring L one track further right and ring R two, and the C-element's NMOS mirrored so that
its x2 gate stands under its PMOS twin:

.. list-table::
   :header-rows: 1

   * - section
     - diffusion strips, left to right
     - x (um)
     - sites
   * - A
     - dn, DN, VSS, NW1, w1
     - 0 to 1.74
     - 3.63
   * - space
     - none; ring L stands one track to the right, which brings its w4 drain under PW4's
     - 1.74 to 2.22
     - 1.00
   * - ring L
     - w1, MT1, x1 / x1, MN1, VSS, MN4, x4 / x4, MT4, w4, NW4, VSS
     - 2.22 to 7.11
     - 10.19
   * - M
     - cn, C-element, VSS
     - 7.11 to 8.86
     - 3.65
   * - K, Q
     - ck, K, VSS, Q inverter, Q
     - 8.86 to 10.385
     - 3.18
   * - space
     - none; D comes down from its GatPoly line to the gate row
     - 10.385 to 11.60
     - 2.53
   * - ring R
     - VSS, NW2, w2, MT2, x2 / x2, MN2, VSS, MN3, x3 / x3, MT3, w3
     - 11.60 to 16.49
     - 10.19
   * - B
     - w3, NW3, VSS, DM, dm
     - 16.49 to 18.24
     - 3.65
   * - total
     - 
     - 
     - 38

The PMOS row holds three strips of eight fingers each, every region contacted:

.. list-table::
   :header-rows: 1

   * - section
     - contents
     - x (um)
     - sites
   * - left end
     - 0.86 um or more to the well, 0.24 um, the left ntap, 0.21 um to the strip
     - 0 to 1.77
     - 3.69
   * - strip 1
     - w1, PW1, VDD, PDN, dn, PDN, VDD, MP1, x1, MP1, VDD, MP2, x2, MP2, VDD, PW4, w4
     - 1.77 to 6.15
     - 9.13
   * - space
     - puts ck and Q of strip 2 within reach of Metal2 tracks
     - 6.15 to 6.515
     - 0.76
   * - strip 2
     - VDD, PC1, c1, PC2, cn, PC2, c1, PC1, VDD, PK, ck, PK, VDD, PQ, Q, PQ, VDD
     - 6.515 to 10.895
     - 9.13
   * - well gap
     - 0.31 um to the left well's edge, 0.62 um, 0.24 um, the right ntap, 0.21 um to the strip; D's GatPoly comes down here
     - 10.895 to 12.575
     - 3.50
   * - strip 3
     - w2, PW2, VDD, MP4, x4, MP4, VDD, MP3, x3, MP3, VDD, PDM, dm, PDM, VDD, PW3, w3
     - 12.575 to 16.955
     - 9.13
   * - right end
     - 0.31 um to the well, 0.975 um to the edge
     - 16.955 to 18.24
     - 2.68
   * - total
     - 
     - 
     - 38

A driver of one finger (PW1 to PW4) has its drain on one side only, so it must end a strip; that is why
the row has three strips. Three strips of eight fingers (4.38 um each), the two ntaps, the gap between
the wells and the two ends add up to 17.81 um before any alignment, which is 37.1 sites, so this floor
plan needs 38. The estimate of 36 sites in the skordel_dicelatch_1 document (The other two layouts) took
two strips and wells 0.62 um from the side edges. Two strips of twelve fingers would fit 37 sites only with PW4 at the end of the left well's
strip, about 2.4 um right of ring L's w4 drain, and no lane is free between them (LOAD, x4 and x2 cross
the whole cell, cn takes the top lane there and D the gate row).

Each storage node's PMOS drain keeps to its own well: x1 and x2 in strip 1, x4 and x3 in strip 3. The
C-element and the output stage share strip 2 in the left well, and the well gap lies between the output
stage and ring R.

Wiring:

* D runs on GatPoly above the wells (y = 4.69 to 4.82 um), as in the latch. The gates of DN, PDN, PW4,
  PW2, PDM and DM run straight up into it. One more GatPoly line comes down from it in the well gap to
  the gate row at 1.44 um, where a Metal1 wire carries D over the walls of both rings to NW4 and NW2.
  The D pin is the part of that wire over ring L's right wall.
* LOAD, x4 and x2 cross the cell on the Metal1 lanes at y = 1.815, 2.18 and 2.545 um. The top lane at
  2.91 um holds x1 over ring L, cn from the C-element to K, Q's pin bar, and x3 over ring R.
* x1 and x3 reach their PMOS drains by Metal1 straight up from the top lane. x2 and x4 rise on Metal2
  tracks of their own from their lanes to their PMOS drains (x = 5.04 and 13.68 um).
* w4, w2, ck and Q rise on Metal2 from their NMOS drains straight to their PMOS drains, which stand within
  0.145 um of the same track. ck reaches the Q inverter's gates through a contact on the GatPoly that
  joins its two fingers above the diffusion, at y = 4.25 um.
* dn and dm leave the input inverters' NMOS on the gate row and run on NW1's and NW3's GatPoly, above the
  tops of the outer ring walls at the height of the x2 lane, to PW1's and PW3's gates and to a contact
  under the PMOS drain of PDN and PDM.
* There is no horizontal Metal2. A router can cross the cell on 23 of its 38 Metal2 tracks, counted by
  ``python -m skordel.tracks --cell skordel_dicelatchiso_1``.

Pairs and mixed pairs
---------------------

Every named pair and every mixed pair lies across the two rings, as in the latch. The pairs of an NMOS
at 1 with the PMOS at 0 of the node after it (MN1 with MP2, MN2 with MP3, MN3 with MP4, MN4 with MP1),
which the latch document explains are not held to the separation, stand 1.99 to 2.03 um apart here. That
figure was measured once with skordel.pairs on the 38-site GDS and is not part of sign-off.

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the extracted netlist of the 38-site drawing,
except the tracks, which are taken from the drawn cell.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - run
   * - single-node flips, 48 strikes
     - 0
     - 0
     - signoff spec, seu_dicelatchiso
   * - Q glitches in the same strikes
     - 0
     - 0
     - signoff spec, seu_dicelatchiso
   * - pair critical charge, 50 ps
     - 26.17 fC
     - 19.53 fC
     - signoff spec, seu_dicelatchiso
   * - mixed pair critical charge, 50 ps
     - 12.50 fC
     - 9.38 fC
     - signoff spec, seu_dicelatchiso
   * - least pair drain separation
     - 7.47 um
     - 
     - signoff spec, pairs_dicelatchiso
   * - least mixed pair drain separation
     - 9.14 um
     - 
     - signoff spec, pairs_dicelatchiso
   * - pairs with PMOS drains in one NWell
     - 0
     - 
     - signoff spec, pairs_dicelatchiso
   * - area
     - 91.93 um2
     - 
     - signoff lvs
   * - Metal2 tracks a router can cross
     - 23 of 38
     - 
     - skordel.tracks on the cell

The least pair separation is that of the x2 and x4 NMOS drains, with the output stage and the space for
D between the rings. The PMOS drains of the pairs stand 8.385 um (x2, x4) and 10.425 um (x1, x3) apart. The
planted fault tests/faults/iso_wells_joined.patch fills the gap between the wells, and sign-off's faults
step shows the separate-wells row failing with both pairs in one well.

The pair and mixed critical charges are within 0.8 fC of the latch's at both corners. The mixed pairs
miss the 15 fC row as the latch's do and stay in signoff/pending. The area is 1.19 times the goal of
77.10 um2 and stays in signoff/pending with the reason above. The D to Q delay of this cell is not
measured: sign-off runs the delay bench on skordel_dicelatch_1 only. Strikes on the driver nodes and on
the output stage are not made for this cell either, as for the latch (signoff/pending).
