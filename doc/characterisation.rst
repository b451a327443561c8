Characterisation
================

The library's Liberty comes from our own ngspice runs on the netlists that ``signoff extract`` writes
(build/extracted/CELL.spice), with the kit's model libraries at each corner. ``make`` runs the
characteriser (skordel/characterise) once a corner and writes build/lib; ``make views`` copies the files
to lib/, where they are committed, and rewrites the specify blocks of the Verilog models from the typical
file. signoff's rebuilt check holds the committed Liberty to the one just built, and its liberty and arcs
checks read it with OpenSTA and Yosys and simulate it again.

==========  ================================  =========  ===========
corner      file                              models     supply, temperature
==========  ================================  =========  ===========
tt          lib/skordel_typ_1p20V_25C.lib     mos_tt     1.20 V, 25 C
ss          lib/skordel_slow_1p08V_125C.lib   mos_ss     1.08 V, 125 C
==========  ================================  =========  ===========

The header, units and thresholds follow the kit's own Liberty: ns, pF, V, uA and pW, energy in pJ, delays
between 50 % points and slews between 20 and 80 %. Tap and fill are in the file with their area and no pins,
as the kit lists its fill cells. Each latch has a latch group with LOAD as its enable, and the slice has one
for each bit.

How it runs
-----------

Each arc runs in one ngspice process started with ``ngspice -p``. The circuit is read once, and every point
of the arc alters the PWL sources and the load capacitor in place and runs one transient, so no point pays
for loading the models or reading the netlist again. The arcs of a corner run in parallel, one ngspice
process a core, each in a folder of its own under build/characterise. An input edge is a straight ramp whose
20 to 80 % time is the table's slew, so the tables hold for straight-ramp edges. A real driver's edge
approaches the supply more slowly than a ramp of the same 20 to 80 % time, and the latches write through
NMOS pass devices, which overcome the loop only once LOAD is close to the supply. With LOAD or D driven by a
cell, the LOAD to Q and D to Q rise delays are therefore longer than the tables give, and the hold lies
later. Keep margin on these arcs in a timing run.

Every transient ends a fixed time after its last input edge: 0.4 ns plus 9 ns for each pF of load, 1.8 times
that at ss. The run then checks that the output sits within 2 % of its rail before each measured edge and at
the end, and it fails the whole characterisation otherwise, so a table is never read off an output that has
not settled. The largest time step is a quarter of the faster of the input ramp and the output's expected
slew, between 2 and 25 ps; with 10 ps steps the 18 ps slews at 1 fF came out 2 ps too slow.

Tables
------

==========================  ==============================  =========================================
table                       index points                    taken from the kit's
==========================  ==============================  =========================================
delay, slew, energy         5 slews x 5 loads               7 x 7 (0.0186, 0.0966, 0.3294, 1.263,
                                                            2.5074 ns; 1, 23.4, 64.8, 180, 300 fF)
setup and hold              3 D slews x 3 LOAD slews        CONSTRAINT_4x4 (0.0186, 0.51636, 2.5074 ns)
input pin energy            5 slews                         7 x 1
==========================  ==============================  =========================================

Each latch bit has these arcs: D to Q with LOAD high (combinational, positive unate), LOAD rising to Q
(rising edge, non unate), setup and hold of D rising and falling against LOAD falling, the capacitance and
energy of D while LOAD is low and of LOAD while D and Q are at 0, and the cell's leakage in every state it
can reach. The Liberty holds no minimum pulse width for LOAD, so a timing tool does not check how long
LOAD stays high.

A setup is the least offset of D's 50 % point before LOAD's at which D to Q takes at most 10 % longer
than with 2 ns of setup. A hold is the least offset of D's 50 % point after LOAD's at which the held Q moves
less than 10 % of the supply toward D's new level. A latch's Q does not switch in a hold run, so there is
no output edge whose delay could grow; the move of the held output is the measure there. The search starts
from the neighbouring table point (a hold from minus the setup at the same point), moves by doubling steps
until it holds one working and one failing offset, and halves that bracket to 1 ps or 2 % of the value,
whichever is wider. The value is the bracket's working end. The characteriser then runs the cell with each
value moved 30 % toward failure, v - 0.3 abs(v), so that a negative hold moves further negative, and fails
unless the cell is disturbed there.

Pin capacitance is the charge that the pin's source gives over the swing, on the rising and the falling
edge. Internal energy is the supply's charge times the supply voltage over the edge's window, less the
window's leakage and, on a rising output, less the load's C V\ :sup:`2`. The leakage of each state is
reached by a write in one long transient: every state is entered by its writes and held for 300 ns, and
the power of the supply and of every input held high is averaged over the last 50 ns. The run uses Gear
integration, because the trapezoidal rule's ringing in the 2 ns steps of the hold times gave leakage off
by a factor of eight in a first trial.

Second opinions
---------------

signoff's arcs check, which simulates the Liberty again at one grid point of each table, judges delays,
slews and constraints, and bounds energy, capacitance and leakage within a factor of 1.35. Our tests hold
these figures tighter (tests/test_characterise.py):

* test_energy_against_load_charge runs a two-inverter cell at 10 and 110 fF. The supply gives 100 fF of
  C V\ :sup:`2` more at the larger load, and the internal energies at the two loads agree within 10 % of that,
  on the rising and the falling edge. A factor of 2 on C V\ :sup:`2`, or the load's share taken off the falling
  edge, would miss by the whole of it.
* test_leakage_against_operating_point computes the written latch's leakage with D high and LOAD low as a
  DC operating point whose storage nodes are nodeset to the written levels, and holds our transient's
  figure within 5 % of it.
* The search is tested on a limit just past the 10 % growth and the 10 % move on both sides, on a negative
  hold whose probe must move further negative, and on unequal table values in both orders where the
  specify blocks take the worst. Output that ngspice does not print, prints garbled or ends early fails.

Results
-------

The figures below come from ``python -m skordel.characterise`` at both corners as ``make`` runs it, and the
checks from ``signoff run signoff/skordel.toml --only liberty,arcs,rebuilt`` on the same build.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - check
     - result
   * - liberty (OpenSTA and Yosys read it, pins, areas and senses agree, specify values in range)
     - 53 of 53 items passed
   * - arcs (each table at one grid point, each constraint worked and disturbed, pin capacitance,
       energy, leakage)
     - 155 of 155 items passed: 64 delays and slews (largest difference 0.9 %, D to Q fall of
       skordel_dicelatchiso_1 at tt), 32 constraints, 14 capacitances, 22 energies, 23 leakages
   * - rebuilt (committed against rebuilt)
     - 8 of 8 items passed

Our latches against the kit's sg13g2_dlhq_1, read from both Liberty files at grid points they share
(``make comparison``):

.. include:: kit_comparison.rst

The DICE latch is 2.8 times the kit latch's area and 1.3 to 1.5 times slower from D and from LOAD. Its D
pin drives four input stages, one for each pass device's own driver (design review R2), so D carries
6.5 times the kit's capacitance and a D to Q edge costs about 6.5 times its energy. Leakage is 2.2 to 2.3
times the kit's. The setup grows steeply with LOAD's slew (2.03 ns at a 2.5 ns LOAD edge for D rising at
tt, where the kit latch's setup stays flat or shrinks), because the pass devices are NMOS only and a slowly
falling LOAD weakens the write of a 1 long before LOAD reaches its 50 % point. The hold is negative at
every point, and setup plus hold, the window in which D must not move, is 14 to 254 ps wide at tt, widest
at the slowest LOAD edge.

Cost
----

The figures below are from the CI run of ``.ci/run`` on a fresh clone, pinned to two cores (taskset -c 0,1),
where ``make -j2`` characterises both corners at once, each with two ngspice processes. The characteriser
prints the ngspice CPU time of every session, and the step prints its own wall and CPU time.

=======================  ===========  ===========  ================================================
cell                     tt, s CPU    ss, s CPU    core-minutes, both corners
=======================  ===========  ===========  ================================================
skordel_dicelatch_1      127.2        133.3        4.3
skordel_dicelatchiso_1   148.5        176.4        5.4
skordel_dicelatch2_1     531.6        540.9        17.9 (two bits on a circuit twice the size)
tap, fill                0            0            0
all                      807.3        850.6        27.6
=======================  ===========  ===========  ================================================

=========================  =======================  ===============  ==========================
arc, per corner            runs (four latch bits)   s CPU, tt + ss   share
=========================  =======================  ===============  ==========================
setup and hold, D rising   558 to 561               596.2            36 %
setup and hold, D falling  556 to 558               571.8            34 %
LOAD to Q, 5 x 5           100                      204.2            12 %
D to Q, 5 x 5              100                      154.2            9 %
D pin, LOAD pin            40                       97.6             6 %
leakage                    3                        33.5             2 %
=========================  =======================  ===============  ==========================

The corner steps took 782 s of wall time each, side by side, which is 13 minutes of the CI run on two
cores. A search for one setup or hold takes 7.6 runs on average, and a constraint run 0.52 s of CPU over
the three cells.

The plan's budget for characterisation is 30 core-minutes for the whole core (ten timed cells) at two
corners. The three latch layouts alone take 27.6. Projected from these runs, and from a first run of the
flip-flop arcs on a flip-flop built of two of our latches (254 s of CPU for the setup and hold tables of
one direction at tt), the whole core needs about 71 core-minutes: the latches 27.6, the DICE flip-flop
about 21, the TMR latch about 7, the reference DFF, sync2 and rstsync about 15, inverter and buffer under
1. That is 36 minutes of wall time on two cores, over the budget by a factor of 2.4, and it is listed in
signoff/pending. Already done to make it cheaper: every transient ends a settling time after its last
edge; edges that are not measured are 50 ps ramps; a setup run ends at the 10 % limit; each search starts
from its neighbour (a hold from minus the setup) with a first step scaled to the change of slew; the
bracket closes at 2 % of the value rather than 1 ps. Not done yet: fewer and shorter runs at the 2.5 ns
slews, which take the largest share of the constraint time.
