Design review
=============

The plan went through a design review before any design work, and a second review came later. Each row
below is a case that failed in the plan, what the design does about it, and the test or run that covers
it. A row whose part is not built yet names its row in signoff/pending and the part that will close it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - c4m-flexcell's cells have vertical Metal1 pin columns 0.21 um wide, which cannot hold a Via1 on a
       Metal2 track, so no pin reaches two tracks
     - high
     - every cell with signal pins is placed by our own generator (skordel/layout) with horizontal pin
       bars; flexcell is not used for placement
     - tests/test_pinrule.py on every committed LEF; the router's access points on the routed sampler
       (reports/pin_access.txt, checked by ``make pins`` in CI)
   * - R2
     - a strike on x1 drives it below ground, its pass device turns on with LOAD low and drags a shared,
       weakly driven D, which turns on x3's pass device (flip from 554 fC at ss, 200 ps)
     - high
     - each pass device of skordel_dicelatch_1 has its own driver (w1 to w4); no net but the supplies
       joins x1 and x3, or x2 and x4, through a channel
     - LVS against cells/skordel_dicelatch_1/skordel_dicelatch_1.spice; the upset bench seu_dicelatch
       drives D to the other value through a weak inverter and strikes at 50 and 200 ps, spec row
       dicelatch_single_node at tt and ss
   * - R3
     - setup at the raw pass and fail edge gives a clock-to-output delay that grows without bound and
       moves with the time step
     - high
     - constraints at 10 % clock-to-output growth on the kit's 4 x 4 grid, probed at 0.7 times
     - pending with the characteriser (skordel:liberty, skordel:arcs)
   * - R4
     - 49 copies of a latch in one transient took 165 s at ss against 2 s for one copy
     - high
     - one grid point per transient, one ngspice process per arc, arcs in parallel; budget kept in
       core-minutes
     - pending with the characteriser; each make step prints its wall and CPU time
   * - R5
     - Q buffered from one storage node sits at the wrong rail for 209 to 435 ps after a single-node
       strike although the stored value recovers
     - medium
     - Q comes from a C-element on x2 and x4 with a keeper and two inverting stages; the stored value is
       judged on the storage nodes
     - logic check of skordel_dicelatch_1 at tt and ss; spec row dicelatch_single_node_output at tt and
       ss; tests/test_seu.py::test_judge_outcomes
   * - R6
     - with ERR tied to VSS, every check of the TMR latch passes because ERR's function is "0"
     - medium-high
     - err_misses row on the upset bench; the Verilog model keeps three state bits
     - pending (unbuilt:cell:skordel_tmrlatch_1)
   * - R7
     - storage nodes named B0_X1 or X1 are not found in the flattened netlist
     - medium
     - the storage nodes are labelled on Metal1 with the schematic's flat names (x1 to x4)
     - LVS matches the labels to the schematic nets; tests/test_seu.py::test_missing_node and
       tests/test_pairs.py fail on a name that is not there
   * - R8
     - a DC operating point leaves x1 to x4 at mid-rail, drawing 18 uA
     - medium
     - every state is reached by a write in a transient, and the bench refuses to strike unless every
       storage node lies within 10 % of its rail
     - tests/test_seu.py::test_unwritten_start_refused (the extracted latch at ss with no strobe),
       test_metastable_start_refused and test_judge_margin
   * - R9
     - the edge-to-edge well tie and shared well make two separate NWells impossible in the
       isolated-well latch
     - medium
     - the isolated-well latch is a stated exception in doc/template.rst
     - skordel_dicelatchiso_1 drawn with two wells 0.86 um or more from its side edges; signoff's
       abutment and drc checks, the separate-wells row and the fault tests/faults/iso_wells_joined.patch
   * - R10
     - the upset bench at three fall times and two corners took 19 of 20 sign-off minutes
     - medium
     - three charges without bisection for single nodes; pair bisection at 50 ps only; one ngspice thread
       a run, a 10 ps largest time step
     - signoff spec and faults steps of CI, whose wall and CPU times .ci/run prints
   * - R11
     - ring oscillators without their own configurations fail the test chip's levels check; one pad per
       stage error grows the die
     - medium
     - each ring oscillator gets a configuration; error and parity chain through the stages
     - pending (unbuilt:block:ringosc_skordel, unbuilt:block:ringosc_kit, unbuilt:block:chain)
   * - R12
     - tracing storage nodes through Activ joins each drain to its source, so every spacing is 0
     - low
     - the pair check traces Activ less GatPoly
     - tests/test_pairs.py (a drain joined to a VSS source through its channel); spec row
       dicelatch_pair_spacing

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the flip-flop upset bench strikes with one resting CLK level, so the transparent stage is rewritten
       before the check and a weak holding stage is never judged
     - high
     - strike and judge the holding stage at both CLK levels and report the worse
     - the upset bench strikes a flip-flop's holding stage at each resting CLK level and reports the
       worse (skordel/seu, flip_flop_report; bench seu_diceff in sign-off); tests/test_seu.py,
       test_flip_flop_holding_stage and test_flip_flop_report_takes_the_worse
   * - S2
     - characterisation at three corners with 7 x 7 delay and 4 x 4 constraint tables does not fit
       60 minutes on 2 cores
     - high
     - budget three corners and every planned cell before the characteriser is written; smaller grids
       and constraint searches seeded from their neighbours
     - not built yet; unbuilt:budget:ci_three_corners
   * - S3
     - the pair check stops at GatPoly, so a drain reached only through a poly jumper is never measured
     - high
     - trace GatPoly and its contacts, and fail unless each storage node has every NMOS and PMOS drain
       of the schematic
     - skordel/pairs.py; tests/test_pairs.py (a drain reached only through a poly jumper, and a node
       missing a drain terminal)
   * - S4
     - the chain merges every stage's error bit into one, so copy upsets can be neither counted nor
       located
     - medium
     - error and parity capture flip-flops in each stage, loaded on READBACK and shifted out
     - not built yet; the rule is in unbuilt:block:chain

Review of the first cells
-------------------------

The template changes, skordel_dicelatch_1, the upset bench, the pair check and the sampler went to a
reviewer who saw only the requirements and the change, and who simulated the extracted latch to break
them. Every case below came with its own run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - after a write of 1 at ss, 1.08 V and -40 C (and tt at -40 C), the keeper's 0.42/0.8 um NMOS held cn
       near 0.4 V against the C-element, Q never rose and the cell drew 44.5 uA
     - high
     - keeper feedback lengthened to 2 um; at ss -40 C Q now rises 0.92 ns after LOAD
     - tests/test_seu.py::test_cold_write_reaches_q writes both values on the extracted latch at ss -40 C
   * - V2
     - the pair critical charge is searched with equal charges; 40 fC on x1 flips the latch with 6.3 fC on
       x3 at ss, and 1000 fC with 4.2 fC
     - medium
     - none yet; the bench must search the second node's charge at fixed charges on the first
     - open, unbuilt:bench:unequal_pair_charges
   * - V3
     - an NMOS drain at 1 and the PMOS drain at 0 of the node before it (x1 with x4) flip the latch at
       10.6 fC at ss, and in the layout they were 1.79 um apart
     - medium
     - the pair check and the upset bench take these mixed pairs too; the ring's VSS source widened to
       0.83 um so that they are 2.03 um apart; their critical charge (9.77 fC at ss) still misses 15 fC
     - spec rows dicelatch_mixed_spacing (met) and dicelatch_mixed_qcrit (open, listed in
       signoff/pending); tests/test_pairs.py::test_mixed_pair at 1.99 and 2.01 um
   * - V4
     - a P+ island on x1's net with no gate, 0.21 um from x3's PMOS drain, passed the pair check because
       diffusion that touches no gate was dropped
     - low
     - every diffusion on a storage net is measured
     - tests/test_pairs.py::test_gateless_junction_measured
   * - V5
     - a PMOS 0.105 um from the side edge, as the template allowed, fails pSD.c in a cell alone because
       the cell's pSD ends at the edge
     - medium
     - PMOS side margin set to 0.18 um in skordel/template.py and doc/template.rst
     - drc of every cell through signoff
   * - V6
     - D's Metal2 riser stood between its two tracks, so no Via1 fitted on either, and the router found
       D on Metal2 only
     - low
     - the riser now stands on track 0; the pin rule does not yet see the cell's own Metal2
     - pin access in CI (``make pins``); open, unbuilt:check:pin_via_obstacles
   * - V7
     - 30 fC on cn puts Q at the wrong level for 655 ps at ss; the Q glitch figure covers x1 to x4 only
     - low
     - none yet; the datasheet and doc/skordel_dicelatch_1.rst say which nodes the figure covers
     - open, unbuilt:bench:output_stage_strikes

Later review of the plan
------------------------

After the first cells, the parts of the plan that changed (the DICE latch revision, mixed pairs,
characterisation grids, the flip-flop bench at both CLK levels, per-stage error capture in the chain and
the CI budget) went to one fresh reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - the mixed-pair row of 15 fC at ss needs about twice today's storage widths and 2.5 times the write
       devices (16.0 fC), which folds every storage device and leaves no room for the 2 um separations in
       30 sites
     - high
     - the revised latch keeps today's storage widths; the named pairs keep 15 fC and the mixed-pair
       figure stays a measured, listed miss
     - spec rows dicelatch_pair_qcrit (26.95 fC at tt, 20.31 fC at ss in the 36-site drawing) and
       dicelatch_mixed_qcrit (12.89 and 9.77 fC, open in signoff/pending); the variant table in the
       latch's document
   * - T2
     - characterisation at the planned 0.3 s a point needs 28.5 core-minutes, and about 65 at the
       measured mean of a 5 x 5 grid, because every transient ran to a fixed end
     - high
     - each transient ends once its output has settled; the budget row is re-based on a measured run
     - the characteriser (skordel/characterise): every transient ends a settling time after its last
       edge, set by the point's slew and load, and fails unless the output has settled; the cost of
       each arc and cell is measured in CI and projected in the characterisation document, Cost;
       unbuilt:budget:ci_three_corners in signoff/pending
   * - T3
     - the upset row counted the slice and the flip-flop at one latch's cost, but a run on two latches
       costs 1.7 times one latch's
     - medium
     - strikes resume from a saved written state (snsave and snload in ``ngspice -p``)
     - built with the isolated-well and interleaved layouts' issue: each stored value is written once,
       saved at 2.8 ns and resumed for every strike; tests/test_seu.py holds a resumed and a full run to
       one verdict on both sides of a bisected pair charge at ss, and fails a missing, cut or late
       snapshot. snload sets the device temperatures before it restores the saved one, so a resumed run
       at ss ran at 27 C until the bench altered a model after the load (pair 21.09 against 20.31 fC
       before that fix). A strike run costs 0.56 s of ngspice against 0.93 s for a full run, not the
       0.39 s the plan took; CI prints the upset step's time
   * - T4
     - the locked area goal of 61.68 um2 (25 sites) lies below the NMOS row's lower bound of 26 sites at
       today's sizes
     - medium
     - the goal stays as locked and the cell's document reports how close the latch comes
     - goals row skordel_dicelatch_1.area_um2 (87.09 um2, 36 sites, open in signoff/pending)
   * - T5
     - a constraint probe at 0.7 v lands on the safe side of a negative hold
     - low
     - probe at v - 0.3 abs(v)
     - the characteriser probes each constraint at v - 0.3 abs(v) and fails unless the cell is
       disturbed; tests/test_characterise.py, test_negative_hold_probed_further_negative; signoff's arcs
       check probes the same point

Review of the latch revision
----------------------------

The revised schematic of skordel_dicelatch_1 went to a reviewer who saw only the requirements and the
change, in the form of the shared-input variant (one input inverter for both D drivers, C-element on x1
and x3, no keeper; cells/skordel_dicelatch_1/variants/sharedinput.spice). The reviewer ran about 310
ngspice runs on the schematic netlists. The drawn latch took U1's fix and differs from the variant
under review in its output stage (C-element on x2 and x4 with two inverters to Q), so U2 was not rerun on it.
The areas the reviewer tried without a fault were: cn floating during storage-node strikes up to 1000 fC
at ss, ff and tt, coupling from the struck node into cn, a strike on a node whose pass device turns on
with LOAD low, writes at ss, ff and fs from -40 C to 125 C, setup at ss, hold at ff, pair strikes of
15 fC and the delay.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - with one inverter feeding both x1 and x3 drivers, a 300 fC, 200 ps strike on dn while LOAD is high
       and D has just moved keeps the old value in both directions at ss; the separate dn and dm of the
       first latch stored the new value
     - medium
     - the drawn latch keeps two input inverters, dn for w1 and dm for w3
     - LVS against the schematic; strikes during a write are part of unbuilt:study:strike_timing
   * - U2
     - without a keeper, 100 fC on the C-element's inner node c1 puts Q at the wrong rail at ss while the
       stored value holds; the keeper of the first latch held Q there
     - low
     - none in the cell; the output-stage nodes are to be struck by the bench and reported
     - open, unbuilt:bench:output_stage_strikes

Review of the floor plan without horizontal Metal2
--------------------------------------------------

The first floor plan without horizontal Metal2 (31 sites) held only the storage NMOS in the two rings and
put the four pass devices in the strips of their drivers. It went to a reviewer who saw only the
requirements and the change (the old and new generators, the GDS, its extracted netlist and the signoff
figures). The reviewer measured the GDS with KLayout and ran 192 ngspice runs on the extracted netlist,
and did not rerun DRC, LVS or signoff. Areas tried without a fault: mixed pairs of a node and the node
after it (1.91 to 2.40 um apart, no flip at 100 fC and 50 ps or 1000 fC and 200 ps, tt and ss), single
strikes of 1000 fC on w1 to w4, dn and dm (no flip), routing tracks and pin tracks, and the distance
from every MOS to its tie. W1 was fixed by the 36-site drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - the pass device drains of x2 and x4 stood outside the rings, 4.52 um apart in one open patch of
       substrate, against the requirement that the NMOS of each sensitive pair sit in separate rings
     - high
     - each ring now holds both of its nodes' pass devices, in strips of their own beside the storage
       strip (w, T, x, then x, MN, VSS, MN, x, then x, T, w), which costs 5 sites
     - spec row dicelatch_pair_rings (the pair check's guard ring count) at every signoff run, and the
       fault pair_drains_together_rings
   * - W2
     - the driver nodes w2 and w4 stand outside the rings and act as extra nodes: 48 to 52 fC on w4 and
       x2 together flips the latch at tt and ss with 50 ps (68 to 72 fC at ss with 200 ps); w2 with w4
       takes 196 to 200 fC at tt
     - low
     - none; every figure lies above the 15 fC of the named pairs
     - open, unbuilt:bench:driver_node_strikes
   * - W3
     - the x4 and x2 lanes run side by side (1.91 fF between them) and LOAD couples 1.99 fF into x4;
       1000 fC on x4 pulls x2 to 0.73 V at tt, but an unequal pair strike and the least LOAD pulse at ss
       moved by less than the reviewer's resolution (5 fC and 5 ps) when the couplings were cut
     - low
     - none
     - the reviewer's runs only
   * - W4
     - the extraction has no resistance, and D runs on about 100 squares of GatPoly (7 ohm a square)
     - low
     - none; a distributed ladder added 3.4 and 3.5 ps at tt and 3.6 ps at ss to D to Q
     - the layout document's D paragraph, with a second run that added 0.9 ps with lumped resistances
   * - W5
     - a single 1000 fC strike on cn or ck swings Q to the wrong rail (1.23 V at tt, 1.11 V at ss) while
       the stored value holds
     - low
     - none in the cell
     - open, unbuilt:bench:output_stage_strikes
   * - W6
     - the ring walls carry contacts only at the foot (two a ring above the rail stripe) and none on the
       top bar under the LOAD lane
     - low
     - none; this is the template's ring policy, so that Metal1 can cross the walls
     - the template document, DICE guard rings

Review of the 36-site drawing
-----------------------------

The drawing that took W1's fix went to a second reviewer with the requirements and the change only. The
reviewer extracted the GDS with KLayout (32 devices, every NMOS of x1 and x4 in the left ring and of x2
and x3 in the right ring), measured separations, tracks and tie distances, and ran 123 ngspice runs on
the extracted netlist, without rerunning DRC, LVS or signoff. Found without a fault: the separations and
tracks the change claimed, writes of 0 and 1 at tt and ss, pair critical charges (27.5 fC at tt and 20.5
fC at ss on its own bench), 1 pC single strikes with a 200 ps fall on x1 to x4 at ss, and ties (every NMOS
within 1.07 um of a ptap, every PMOS within 2.06 um of the ntap).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - the driver drains w2 and w4 stand in the open substrate between the rings, 3.50 um apart and
       5.03 um from the other node's NMOS; a strike at 1 pulls w4 below ground and opens the off pass
       device, so w4 with x2 flips the latch at 52 fC at tt and 60 fC at ss (w2 with x4 52 fC at tt),
       1.7 to 2.6 times the named pair's charge
     - medium
     - NW4 now shares its strip with MT4 in the left ring and NW2 with MT2 in the right ring; PW4 and PW2
       bring D down to the gate row beside the rings, and the cell stays at 36 sites
     - the layout document's section table; driver-node strikes are not counted by the bench yet,
       unbuilt:bench:driver_node_strikes
   * - X2
     - each ring wall is contacted at its foot only, and the LOAD lane covers the top bar
     - low
     - none; the template's ring policy
     - the template document, DICE guard rings
   * - X3
     - LOAD couples 2.14 fF into x4 along its lane, so a LOAD fall kicks x4 (at 1) down by 145 mV at ss
       against at most 51 mV on the other nodes; no flip was found
     - low
     - none yet; a lane order with a quiet net between LOAD and x4
     - the reviewer's runs only
   * - X4
     - D runs 15.7 um on GatPoly with no resistance in the extraction; an Elmore estimate gives about
       5 ps, and the skew between the dn and dm branches is not in the timing
     - low
     - none
     - the layout document's D paragraph (0.9 ps from a second simulation with lumped resistances)
   * - X5
     - the mixed pairs of a node and the node after it (MN1 with MP2, MN3 with MP4) stand 1.91 um apart,
       under the 2.0 um of the named pairs; they did not flip at 64 fC with 50 ps or 500 fC with 200 ps
       at ss and tt, against 10.5 fC for the node-before pairs
     - low
     - none; the project's mixed pairs are the node-before pairs, whose strikes turn off a device that
       holds the other node
     - the layout document's note on the node-after pairs

Review of the drivers in the rings
----------------------------------

X1's fix (NW4 with MT4 in the left ring, NW2 with MT2 in the right ring, D taken into the rings in the gate
row) went to a third reviewer with the requirements and the change only. The reviewer rebuilt devices and
nets from the GDS with KLayout (32 devices, matching the extraction) and ran 125 ngspice runs on the old
and new extracted netlists. Found without a fault: single strikes of 2 pC on w1 to w4, dn and dm at tt
with 50 ps and ss with 200 ps (no flip and no Q glitch), the rings (separate, no GatPoly over them, D
entering on Metal1 only), ties (every NMOS within 1.24 um of a ptap contact, every PMOS within 2.22 um of
an ntap contact), pin tracks and writes at tt and ss. Its own bench ran about 10 % above the project's
charges (x2 and x4 29.4 to 30.5 fC at tt).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - the pair check leaves out the driver drains: w2 to w4 stand 5.97 um apart and w4 to x2 6.48 um,
       against the reported 6.99 um; w4 with x2 takes 51.5 to 53.9 fC at tt and ss, w2 with w4 238 to
       252 fC at tt, and w4 with x3 (mixed) 34.6 to 40.0 fC, each at least 1.7 times the pair it joins
     - low
     - none; the latch document states that the check covers the storage nets only, with these figures
     - the layout document; unbuilt:bench:driver_node_strikes
   * - Y2
     - NW1 and NW3 stand outside the rings at the cell's ends; 2 pC on w1 or w3 holds at tt and ss, and
       the x1 and x3 groups stay 10.05 um apart with them
     - low
     - none; the latch document says so
     - the layout document
   * - Y3
     - the ring top bars carry no contacts under the LOAD lane; their middle lies 1.81 um from the
       nearest contact
     - low
     - none; the template's ring policy
     - the template document, DICE guard rings
   * - Y4
     - couplings rose a little: D to LOAD 0.70 fF (0.31 before), Q to x2 0.185 fF, LOAD to ck 0.18 fF,
       D's wiring 4.52 fF (3.96 before)
     - info
     - none
     - the characteriser's pin capacitance, when it is run

Review of the isolated-well latch and the two-bit slice
-------------------------------------------------------

skordel_dicelatchiso_1, skordel_dicelatch2_1, the new pieces of the generator and the guard ring count of
the pair check went to a fresh reviewer with the requirements and the change only. The reviewer ran the
whole sign-off, the pair check on all three latch layouts and its own strikes through the project's upset
bench. Found without a fault: the mixed pairs that the bench does not strike (an NMOS drain at 1 with the
PMOS drain at 0 of the node after it, up to 100 fC at tt and ss in both new cells), 1000 fC on one node of
each bit of the slice at once at 50 and 200 ps in all four written states at tt and ss (64 runs, no flip
and no Q glitch, on the closest pairs across the bits, 4.11 um NMOS and 6.84 um PMOS), D1's coupling into
bit 0 (0.51 fF to xb0_x2, a 45 mV dip with a 10 ps D1 edge and no move of Q0), the rings and wells as drawn,
and every sign-off figure that the two documents quote. It did not strike the driver nodes with D held at
the stored value, the output stages, unequal pair charges or the isolated wells themselves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - the tie of the isolated-well latch's top well band was 0.30 x 0.30 um (0.09 um2) against the
       least Activ area of 0.122 um2 (Act.d), so drc and abutment failed
     - high
     - the tie is now 0.48 x 0.30 um (0.144 um2)
     - signoff checks drc and abutment
   * - Z2
     - the guard ring count took any hole in the substrate tie Activ for a ring, contacted or not; with
       all 42 tie contacts removed the isolated-well latch still counted 0 pairs sharing a ring
     - low
     - a tie that holds no contact makes no ring
     - tests/test_pairs.py, test_uncontacted_ties_no_rings
   * - Z3
     - the committed pin access report had no rows for the slice
     - low
     - the report is rewritten with the slice (0 misses)
     - make pins in CI
   * - Z4
     - the slice document gave the least pair charge as that of a bit storing 1 in every state, but in
       the state where both bits store 0 the least is 22.27 fC at ss
     - info
     - the sentence is corrected
     - the slice document, Results

Review of the flip-flops
------------------------

skordel_dff_1, skordel_diceff_1, the upset bench's flip-flop support and the characteriser's flip-flop arcs
went to a fresh reviewer with the requirements and the change only. The reviewer ran the whole sign-off,
the characteriser on each flip-flop at tt, and its own strikes, strike-timing sweeps, race sweeps at both
clock edges (CLK full swing 0.02 to 2.5 ns) and two-flop shift registers on the extracted netlists. Found
without a fault: the sign-off figures the documents quote, races at the falling edge of either cell and
at the rising edge of the DICE flip-flop, shift registers of either cell at every CLK slew up to 2.5 ns,
strikes on the storage nodes of either DICE stage and on xs_w2 and xs_dn swept against the closing edge
(100 to 1000 fC), and the reference flip-flop's clock nodes (23 to 38 fC, above its 10.16 fC storage-node
figure). Not checked: ss for the slave timing sweep, unequal pair charges, the master's driver drains,
strikes on two nodes that include clkb or mq, and the characteriser at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z5
     - one strike on the DICE flip-flop's clock inverter output clkb, with CLK resting high and D moved,
       opens the master while the slave is transparent, so the new D reaches Q and the master: 32.23 fC at
       ss and 44.92 fC at tt flip it (50 ps), 63.48 and 99.12 fC with 200 ps; the bench strikes only the
       storage nodes, so diceff_single_node reads 0
     - high
     - none yet; the master's clock must be hardened so that no single node opens it (for example two
       pass devices in series on each node, gated by clock inverters of their own), and the bench must
       strike the clock and inner nets
     - open, unbuilt:design:diceff_clock_node in signoff/pending
   * - Z6
     - a strike on mq, the net from the master's output to the slave's four input stages, 0.2 to 0.5 ns
       before CLK falls flips the DICE flip-flop with 60 fC at tt and ss, because mq writes all four slave
       nodes at once; 30 fC never does
     - high
     - none yet; the slave must take its sensitive pairs from two master outputs, so that no single net
       writes a pair; the strike-timing study must cover mq, clkb and the master's output stage
     - open, unbuilt:design:diceff_inner_net and unbuilt:study:strike_timing in signoff/pending
   * - Z7
     - strikes on the master's output stage glitch Q while CLK is high, because the slave is transparent:
       30.27 fC on xm_cn, 49.80 fC on xm_ck, 51.27 fC on mq at tt, 36.62 and 43.95 fC at ss; the stored
       value recovers
     - medium
     - none yet
     - open, unbuilt:bench:output_stage_strikes in signoff/pending
   * - Z8
     - the characteriser stopped on skordel_dff_1 at tt with a setup of -0.85 ps that still worked 30 %
       short of itself: the bracket closed at 2 % of the 0.1 ns starting guess, wider than 30 % of so small
       a value
     - medium
     - the bracket also closes within a tenth of the value found, down to 0.1 ps; a constraint of exactly
       0 still cannot pass its probe, and the characteriser fails on it
     - tests/test_characterise.py, test_small_constraints_pass_their_probe and
       test_zero_constraint_cannot_be_probed
   * - Z9
     - the characteriser stopped on skordel_diceff_1 at tt because its first write of Q at 0.18 pF had
       only 0.3 ns to settle before the measured CLK edge
     - medium
     - the first write waits the load's settling time
     - the flip-flop arcs when they run in the build (both flip-flops are in the Makefile's UNTIMED)
   * - Z10
     - the documents and the pending row of diceff_mixed_qcrit still said the flip-flop had no bench, and
       the reference flip-flop's document gave its hold as one inverter delay, where it is 313 ps (tt) and
       428 ps (ss) for D falling with a 2.5 ns CLK slew
     - low
     - the documents carry the bench's figures and the measured hold; the pending row has its reason
     - the flip-flop documents


Latch timing with driven inputs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - a kit buffer on LOAD or D lengthens LOAD to Q and D to Q rise and delays the hold past the
       straight-ramp tables, and LOAD has no minimum pulse width
     - medium
     - documented
     - the characterisation document, How it runs and Tables
