skordel_dicelatch2_1
====================

Two DICE latches, bit 0 and bit 1, share LOAD in one cell. Each bit is the circuit of skordel_dicelatch_1
and is transparent while LOAD is high. The slice is drawn so that the other bit's devices stand between the
two guard rings of each bit, and so between the two drains of every sensitive pair, as in the configuration
block of the reference "SEU latches in IBM 130 nm technology for SLHC/ATLAS" (slide 10).

Ports
-----

====  ==========  ==========================================================
pin   direction   function
====  ==========  ==========================================================
D0    input       data of bit 0, taken while LOAD is high
D1    input       data of bit 1, taken while LOAD is high
LOAD  input       write strobe of both bits, active high
Q0    output      stored value of bit 0
Q1    output      stored value of bit 1
VDD   supply      1.2 V
VSS   ground
====  ==========  ==========================================================

Q0's and Q1's Metal2 risers inside the cell are part of their LEF pins; D0, D1 and LOAD are Metal1 bars.

Circuit
-------

The schematic instantiates the latch twice, as Xb0 (D0, Q0) and Xb1 (D1, Q1), with LOAD, VDD and VSS in
common. ``signoff extract`` flattens the instances, so the storage nodes of the extracted netlist are
xb0_x1 to xb0_x4 and xb1_x1 to xb1_x4, and the layout labels them on Metal1 by those names where the latch
labels x1 to x4. The device sizes and the write path are the latch's (the latch document, Circuit).

Layout
------

The cell is 73 sites wide (35.04 um, 176.60 um2). The NMOS row holds, left to right:

=====================  =================  =====  ===========================================================
section                x (um)             sites  drawn as
=====================  =================  =====  ===========================================================
A0                     0 to 1.635         3.41   the latch's A
ring L0                1.635 to 6.793     10.74  the latch's ring L
output stage, bit 0    6.793 to 9.710     6.08   the latch's C-element with PW4, K and Q
space                  9.710 to 10.185    0.99   keeps A1 and ring L1 on the latch's tracks
A1                     10.185 to 11.715   3.19   A, with dn and w1 on Metal2
ring L1                11.715 to 16.815   10.63  ring L, with the lanes changed
space                  16.815 to 17.735   1.92   PW4 of bit 1 and PW2 of bit 0 above it in one PMOS strip,
                                                 w4 PW4 VDD PW2 w2
ring R0                17.735 to 22.835   10.63  ring R, with bit 1's nets over it
B0                     22.835 to 24.365   3.19   B, with w3 and dm on Metal2
D1 column              24.365 to 24.610   0.51   GatPoly from D1's lane up to its line
output stage, bit 1    24.610 to 27.470   5.96   the latch's C-element without PW4, K and Q
space                  27.470 to 28.295   1.72   PW2 of bit 1 above it, as in the latch
ring R1                28.295 to 33.395   10.63  the latch's ring R
B1                     33.395 to 35.040   3.43   the latch's B
total                                     73
=====================  =================  =====  ===========================================================

As in the latch document, each diffusion strip and ring counts half of the 0.21 um gap beside it, or half
the gap between two of them, and the spaces hold the rest. Bit 0's first part (A0 to its output
stage) and bit 1's last part (its output stage to B1) are the latch's drawing, moved by whole sites, so
every track stands where it stands in the latch. Each ring holds the devices of the latch's ring: MN1, MN4,
MT1 and MT4 with W4 in ring L, MN2, MN3, MT2 and MT3 with W2 in ring R. The NMOS drains of x1 and x3 of one
bit therefore stand in separate rings, and so do those of x2 and x4; the pair check counts the pairs of
either bit that do not (row dicelatch2_pair_rings, at most 0).

Between bit 0's rings L0 and R0 stand its own output stage, A1 and ring L1 of bit 1. Between bit 1's rings
L1 and R1 stand ring R0, B0 and bit 1's own output stage. The plan before the drawing put both output stages
at the cell's ends (output 0, L0, L1, R0, R1, output 1). The order drawn keeps each output stage next to one
of its bit's rings, where x2 and x4 pass in any case, so that neither output stage lies where both bits
cross, and it leaves the two outer parts as the latch draws them. Only A1, ring L1, the PW strip, ring R0 and
B0 carry nets of both bits.

The cell is one site wider than two latches. A1 and ring L1 keep the track phase of the latch's A and ring L,
which costs the space of 0.99 sites before A1, and D1's GatPoly column between B0 and bit 1's output stage
takes 0.51 sites. The area is 1.43 times the goal of 123.36 um2, which lies below the 72 sites of two
latches side by side, and the goal stays in signoff/pending.

Wiring
------

D0 runs on GatPoly above all the PMOS (y = 4.69 to 4.82 um) from DN0 to DM0, as D does in the latch. D1
takes the same line from its column beside B0 to DM1. From A1 to B0 both bits' nets cross, so the PMOS of
these sections take one contact each, at y = 4.06 to 4.22 um, and two more Metal1 lanes run under them at
3.275 and 3.64 um. These two lanes take Via1 landings only, since a poly contact keeps 0.14 um from the
PMOS. Over ring L1 and ring R0, D1 crosses on a GatPoly line at y = 2.03 to 2.16 um, above the ring's top
wall, where no gate runs through but the storage PMOS gates, which come down to contacts at 2.545 um or
higher. The line leaves the ring through a poly contact at 2.91 um above the wall; over ring L1 it runs on
into PW4's gate. A net changes lane on vertical Metal2 on a free track, with a Via1 at each lane.

Lanes of the sections that both bits cross (y in um):

=========  ====================  =====================  ====================  ====================  ==================
y          A1                    ring L1                PW4 and PW2           ring R0               B0
=========  ====================  =====================  ====================  ====================  ==================
1.44       dn to NW1             ring gates, D1 from    D1 pin; D0 from PW2   ring gates, D0 to     NW3 to dm
                                 NW4                    to NW2                NW2
1.815      LOAD                  LOAD                   LOAD                  LOAD                  LOAD
2.03 poly                        D1                     D1 into PW4's gate    D1
2.18       x4 of bit 0           x4 of bit 0            x4 of bit 0           x4 of bit 0 to MN3's  x4 of bit 1 from
                                                                              stub                  its jog
2.545      x2 of bit 0 to its    x1 of bit 1 (MP2's     x2 of bit 0           x2 of bit 0 to MP3    x2 of bit 1 from
           jog                   gate), then x2 of                                                  its jog
                                 bit 0
2.91       D1 from DN1 to the    x4 of bit 1 from       D1 from PW4's gate    x3 of bit 0 (MP4's    D1 to its column
           line                  MP1's gate to its jog                        gate)
3.275                            x2 of bit 1 from       x2 of bit 1           x2 of bit 1           x2 of bit 1 to its
                                 MN1's stub                                                         jog
3.64       x2 of bit 0 from its  x2 of bit 0 to its     x4 of bit 1           x4 of bit 1           x4 of bit 1 to its
           jog                   jog, then x4 of bit 1                                                jog
=========  ====================  =====================  ====================  ====================  ==================

Bit 0's x2 climbs from 2.545 to 3.64 um in A1 and comes back down in ring L1 beyond bit 1's x1, on the track
after bit 1's x4 riser. Bit 1's x4 leaves 2.91 um for 3.64 um on the track after its w4 riser, so that D1
has 2.91 um from PW4's gate on. In B0, bit 1's x2 and x4 come down to 2.545 and 2.18 um, the lanes they take
in the latch's output stage and ring R. A1's and B0's drain columns are Metal2 risers, so that the lanes
pass them, and their gate contacts to NW1 and NW3 keep their Metal1 pads horizontal, clear of the LOAD lane.
Bit 0's first part and bit 1's last part use the latch's lanes (LOAD 1.815, x4 2.18, x2 2.545, x1, x3 and
cn 2.91 um) and its PMOS contacts.

A router can cross the cell on 34 of its 73 Metal2 tracks, counted by
``python -m skordel.tracks --cell skordel_dicelatch2_1``.

=====  ===========================================================================
pin    shape
=====  ===========================================================================
D0     Metal1 bar at y = 1.44 um from NW4's contact in ring L0 to PW4's gate, over the
       tracks at x = 6.00 and 6.48 um
D1     Metal1 bar at y = 1.44 um from NW4's contact in ring L1 to PW4's gate, over the
       tracks at x = 16.08 and 16.56 um
LOAD   the LOAD lane, with Via1 landings at x = 2.16 and 2.64 um
Q0     Metal1 bar at y = 2.91 um over the tracks at x = 9.36 and 9.84 um, and the
       Metal2 riser of Q0 on the first of them
Q1     Metal1 bar at y = 2.91 um over the tracks at x = 27.12 and 27.60 um, and the
       Metal2 riser of Q1 on the first of them
=====  ===========================================================================

Results
-------

The figures come from ``signoff run signoff/skordel.toml`` on the extracted netlist of the 73-site drawing,
except the tracks, which are counted on the drawn cell. The bench writes four states (the bits alike and
alternating) and strikes each of the eight storage nodes.

=====================================  ============  ============  ==============================
figure                                 tt            ss            run
=====================================  ============  ============  ==============================
single-node flips                      0             0             signoff spec, seu_dicelatch2
Q glitches in the same strikes         0             0             signoff spec, seu_dicelatch2
pair critical charge, 50 ps            27.34 fC      20.70 fC      signoff spec, seu_dicelatch2
mixed pair critical charge, 50 ps      14.06 fC      10.94 fC      signoff spec, seu_dicelatch2
least pair drain separation            14.19 um                    signoff spec, pairs_dicelatch2
least mixed pair drain separation      16.61 um                    signoff spec, pairs_dicelatch2
pairs not in separate guard rings      0                           signoff spec, dicelatch2_pair_rings
area                                   176.60 um2                  signoff lvs
Metal2 tracks a router can cross       34 of 73                    skordel.tracks on the cell
=====================================  ============  ============  ==============================

The least pair separation is that of bit 0's x2 and x4 NMOS drains, with bit 0's output stage, A1 and ring
L1 between them. Every named pair stands at least 14.19 um apart against the 2 um rule and the 4 um that the
slice aims at. The least pair critical charge is that of x1 and x3 of a bit that stores 1 (20.70 fC at ss);
in the state where both bits store 0 the least is 22.27 fC at ss, also on x1 and x3. The mixed pairs fall short of 15 fC as the latch's do (9.77 fC at ss
there), because the slice keeps the latch's widths, and the row stays in signoff/pending. The
upset bench took 529 to 574 s of ngspice a corner in three sign-off runs, about six times the latch's 87 to
95 s, which is over the share that the budget plans for a two-bit cell, and a row in signoff/pending says so.

Not measured: the delay from D0 and D1 to Q0 and Q1 (no delay bench is configured for the slice), strikes
on the driver and output stage nodes (as for the latch, unbuilt:bench:driver_node_strikes and
unbuilt:bench:output_stage_strikes), and strikes on nodes of both bits at once.
