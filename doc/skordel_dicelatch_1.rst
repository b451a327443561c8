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
node struck below ground can only pull on its own driver. x1 and x3 take D through two inverters (dn and
dm are separate nets), x2 and x4 take its complement through one.

Besides the named pairs, an NMOS drain at 1 and the PMOS drain at 0 of the node before it round the loop
(x1 with x4 while the cell stores 1, and so on) flip the loop together, because each strike turns off a
device that holds the other node. These mixed pairs are held to the same 2 um separation.

Q comes from a C-element on x2 and x4, which drives cn to D while the two nodes agree and floats while
they differ. A long-channel feedback inverter (L = 2 um) holds cn in that case, and two inverting
stages give Q. A strike on a storage node therefore leaves Q where it is. The feedback is this weak
because at ss and -40 C an 0.8 um one held cn at 0.4 V against the C-element's PMOS, and Q never rose;
tests/test_seu.py writes both values at that corner.

============================  =======  =======
devices                       NMOS     PMOS
============================  =======  =======
storage MN1 to MN4, MP1 to 4  0.74 um  1.2 um
pass devices MT1 to MT4       0.74 um
write drivers W1 to W4        0.74 um  0.84 um
input inverters DN, DM        0.42 um  0.55 um
C-element                     0.42 um  0.84 um
keeper, feedback (L 2 um)     0.42 um  0.84 um
output                        0.74 um  1.12 um
============================  =======  =======

The storage widths set the pair critical charge, which must stay above 15 fC at ss.

Layout
------

The cell is 48 sites wide (23.04 um, 116.12 um2). From left to right it holds the D and LOAD pins with
the inverter DN and driver W1, the left guard ring, the drivers W4, DM and W3, the right guard ring, and
the output section with W2, the C-element, the keeper and the output inverter.

The left ring holds MN1 and MN4 with their pass devices, the right ring MN3 and MN2, so MN1 and MN3 sit
in separate rings and so do MN2 and MN4. Each ring's strip reads w, T, x, MN, VSS, MN, x, T, w, and the
PMOS above it are split so that each drain sits over its NMOS drain. The VSS source in the middle of each
strip is 0.83 um wide, which keeps the NMOS drain of x1 2 um from the PMOS drain of x4 (and x3 from x2). The four nets that cross between
the halves, and LOAD and D, run on Metal2 at one height each:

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

Results
-------

=====================================  ============  ============  =============================
figure                                 tt            ss            run
=====================================  ============  ============  =============================
single-node flips, 48 strikes          0             0             signoff spec, seu_dicelatch
Q glitches in the same strikes         0             0             signoff spec, seu_dicelatch
pair critical charge, 50 ps            26.56 fC      19.92 fC      signoff spec, seu_dicelatch
mixed pair critical charge, 50 ps      12.89 fC      9.77 fC       signoff spec, seu_dicelatch
least pair drain separation            7.36 um                     signoff spec, pairs_dicelatch
least mixed pair drain separation      2.03 um                     signoff spec, pairs_dicelatch
area                                   116.12 um2                  signoff lvs
=====================================  ============  ============  =============================

The mixed pairs miss the 15 fC that the named pairs meet, and stay in signoff/pending. doc/seu_study.rst
has the per-pair values and the fall-time sweep. The area is over the goal of 61.68 um2, twice the kit's
sg13g2_dlhq_1, and stays in signoff/pending. Strikes on the output stage (cn, ck) are not counted yet, and
Liberty, timing and the datasheet come with the characteriser.
