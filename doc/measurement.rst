Measurement
===========

Every figure of a library comes from an ngspice transient of the cell's own netlist, placed unchanged
in a deck with the corner's model section, at the corner's supply and temperature. Units and thresholds
come from the header of the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``: 1 ns, 1 pF, 1 V, delay
thresholds at 50%, slew thresholds at 20% and 80%, and a slew derate of 1.0.

Each table point is one transient. The input is a straight ramp from rail to rail, lasting slew / 0.6.
The edges and the load of a point are set on the parsed circuit with ``alter``, so one ngspice process
measures many points without parsing the models again. The time step follows the rule of
:doc:`time_step`.

Combinational arcs
------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - delay (cell_rise, cell_fall)
     - input at 50% to output at 50%
   * - transition (rise_transition, fall_transition)
     - output from 20% to 80% (or 80% to 20%), divided by the derate
   * - input capacitance
     - charge drawn from the input's source over one edge with a 0.1 ns slew and 5 fF on every
       output, divided by VDD, the largest over the side states, rise and fall apart

The input rises and then falls in the same transient, so one transient gives both output edges. The
output must settle within 1% of its rail after each edge, or the point fails. The level is read when the
next edge starts and 1 ps before the end of the transient, whatever the step rule.

Crossings
---------

ngspice's ``meas`` finds each crossing on the straight line between the two time points around it. The
step rule of the tables (:doc:`time_step`) has cubic crossings: the deck also echoes the four time points
around every output crossing, as offsets in time from it and in value from the level, and
``crossing.py`` moves the crossing to the root of the cubic through them. This holds for the output
voltage of combinational, enable and disable points. The straight line misses the crossing by about the
square of the step times the edge's curvature, and the cubic by its fourth power, so the step can be
longer at the same error. A point whose samples do not bracket the crossing fails. The input crossings
stay on the straight line, because the input is straight there. The charge of an input capacitance is an
integral of a source current over the time points, which a cubic crossing does not help, so it is
measured under the straight-line rule fine_3_200.

Three-state arcs
----------------

A three-state output is measured in three ways. The edge names follow Liberty: Z to 1 and 0 to Z are
rise, Z to 0 and 1 to Z are fall. Each side state of a three-state arc therefore fills the tables of one
edge.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - enable delay
     - enable input at 50% to output at 50%, with the load on the output, after the output has been held
       at the opposite rail through a 1 kohm switch and released 0.5 ns before the edge
   * - enable transition
     - output from 20% to 80% (or 80% to 20%) after the enable edge
   * - disable delay
     - enable input at 50% to the output departing by 10% of VDD from the level at which it stood before
       the edge, with 0.5 fF on the output outside its pin and the output pulled towards the opposite
       rail through R = 3 VDD / I, I being the current that the enabled stage drives into the output
       held at VDD/2 with the input at its start level
   * - disable transition
     - the time between the departures of 2% and 8% of VDD (20% and 80% of the 10%), divided by the
       derate
   * - three-state pin capacitance
     - charge drawn from an ideal ramp at the output over one edge while the driver is off, divided by
       VDD, the largest over the states that turn the driver off

Before an enable edge the output drives its own level, is disabled, and is held at the opposite rail
through the switch for 2 ns, or for ten time constants of 1 kohm with the load and 10 fF where that is
longer, as another driver on the net would hold it. The node between the two devices of the output stage
follows the output through the data device while it is held, and the enable edge depends on that history.
An initial condition on the output alone would leave that node at its long-held level instead. An enable
point fails when the output stands more than 1% of VDD from the opposite rail when it is released, or
from its driven rail at the end of the transient.

The deck of a disable arc places a resistor from the output to a VDD/2 source (rhold) and a resistor from
the output to the opposite rail (rpull), both open at 1e12 ohm. Each point first runs an ``op`` with the
input at its start level, rpull open and rhold at 1 milliohm, reads the current I of the source, and sets
rpull to 3 VDD / I with ``alter rpull_Z = $&pull_resistance``, which ngspice 45 applies to the following
transient. rhold is opened again before the transient. The pull thus scales with the stage, and the
output stands about 8% of VDD from its driven rail before the edge (0.143 V and 1.651 V for
ala_ebufn_1 at tt_027C_1v80, through 20.4 and 48.1 kohm). The departures are the first crossings of
their levels after the input edge starts. A departure before the input's 50% crossing gives a negative
delay, which is kept: at large slews the p devices weaken while the input ramps. The kit's own table
has such delays too (the disable cell_fall of ebufn_1 in ``sky130_fd_sc_hd__tt_025C_1v80.lib`` reads
-6.4 ps at 0.65 ns and -58.6 ps at 1.5 ns at its first load). The load is fixed, so one transient serves a whole row of
the disable tables, which repeat their value along index_2. The point runs under the tables' step rule,
cubic_07, with cubic crossings for the three departures.

The transient runs on for at least 1.5 ns after the input edge, or for the output's settling time where
that is longer, and doubling that window must move no disable point by more than a tenth of the arc
bound. A disable point fails when:

* the enabled stage drives less than 1 uA into the output held at VDD/2, or current of the wrong sign,
* the output stands more than 20% of VDD from its driven rail before the edge, where the pull outweighs
  the stage,
* the output has not departed by more than 10% of VDD at the end of the transient, so the stage did not
  let go within the window,
* a crossing is missing or ngspice reports an error.

In ``tests/test_tristate.py`` a behavioural stage of 10 kohm to the driven rail, switched off at the
input's 50% crossing, takes the place of the cell. The op then sets the pull to 60 kohm, the output
stands 1/7 of VDD from its rail, and the measured delay and transition agree with the departures of an
RC of 60 kohm and 5 fF within 0.05 ps.

Choice of the disable definition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A disable delay must be continuous in slew and load. The last crossing of a tenth of the held current
is not: on the kit's ebufn_1 it jumped by 19 ps between slews of 0.0231 and 0.0249 ns (:doc:`kitref`).
Two definitions meant to be continuous were then compared on ala_ebufn_1 at tt_027C_1v80 and the kit's
ebufn_1 at tt_025C_1v80 by ``python doc/runs/disable_definitions.py``, in a first form run from 23:31 to
23:33 UTC on 2026-12-20 (416 transients): the charge that the stage delivers into an output held at
VDD/2 by a source, at 50% of its total from the input's 50% crossing (20% to 80% for the transition),
and the output pulled through R = 3 VDD / I with 0.5 fF and with 20 fF on it. That run found three
faults of the charge definition:

* On the kit's 1 to Z edge, the node between the two p devices discharges into Z through the data device
  after the stage lets go, and that tail brings about half of the charge. The half point lies at the
  border between the two parts, so the delay moved from 40.2 to 67.2 ps between slews of 0.100 and
  0.105 ns, and the slew axis missed the bound by 3.27 times.
* The 80% point of the 1 to Z edges lies on that slow tail. A doubled window moved the 1 to Z
  transitions by 0.30 (ala_ebufn_1) and 0.34 (the kit's cell) of the bound and the kit's 1 to Z delay
  by 0.17, past the tenth that the window rule allows.
* The charge does not follow the time at which the stage lets go. The n side keeps its full current
  until TE_B has passed through the inverter, the p side has lost half of its current before the
  input's 50% crossing, and the inner node's tail puts half of the p side's charge after its current has
  fallen to a tenth. The charge therefore placed 0 to Z before 1 to Z on both cells, the reverse of the
  order in which the held current falls to a tenth.

The pulled output held the bound along the slew axis on all four edges, but its delay grew with the
external load, because the pull's RC entered it: on the kit's 1 to Z edge at 0.01 ns it was 85.3 ps with
0.5 fF and 311.1 ps with 20 fF. The tables therefore take the pulled output at the first load of the
index, 0.5 fF outside the pin, whatever index_2 holds.

The script in its present form compares the charge definition, the pulled output at the loads of the
earlier run, and the definition of the tables under its own rule, over the first slew index to 1.5 ns
(eight points from 0.01 ns), its midpoints, and the pairs 0.0231 and 0.0249 ns and 0.100 and 0.105 ns.
Every capacitor is placed outside the pin, so the setups keep a pin capacitance of zero. Every slew runs
once with its window and once with the window doubled. The ratio is the worst bilinear error along the
slew axis at the index midpoints over the arc bound (5% or 2 ps), for the delay and the transition. The
largest step is the largest change of the delay between neighbouring slews, named by the slew at its
lower end. The pairs give the change of the delay over each pair, and the window column the largest move
of the delay or the transition with the window doubled, over the bound. Run from
23:52:20 to 23:52:49 UTC on 2026-12-20 on an empty cache (612 transients, 45.9 s of ngspice):

.. list-table::
   :header-rows: 1

   * - cell and edge
     - definition
     - ratio (delay, transition)
     - largest step
     - pairs
     - window
     - transients, ngspice
   * - ala_ebufn_1, 0 to Z
     - charge
     - 0.35, 0.45
     - 2.82 ps above 0.0272 ns
     - 0.29 ps, 0.26 ps
     - 0.077
     - 38, 2.9 s
   * - ala_ebufn_1, 0 to Z
     - pull, 20 fF, fine_3_200
     - 0.27, 0.09
     - 14.29 ps above 1.2044 ns
     - 0.56 ps, 0.54 ps
     - 0.000
     - 38, 3.0 s
   * - ala_ebufn_1, 0 to Z
     - pull, 0.5 fF, fine_3_200
     - 0.56, 0.15
     - 14.42 ps above 1.2044 ns
     - 0.57 ps, 0.54 ps
     - 0.000
     - 38, 2.8 s
   * - ala_ebufn_1, 0 to Z
     - tables (pull, 0.5 fF, cubic_07)
     - 0.57, 0.17
     - 14.43 ps above 1.2044 ns
     - 0.57 ps, 0.54 ps
     - 0.004
     - 38, 2.0 s
   * - ala_ebufn_1, 1 to Z
     - charge
     - 0.76, 0.72
     - 16.83 ps above 0.9088 ns
     - 0.69 ps, 1.30 ps
     - 0.298
     - 38, 2.9 s
   * - ala_ebufn_1, 1 to Z
     - pull, 20 fF, fine_3_200
     - 0.23, 0.29
     - 73.91 ps above 1.2044 ns
     - 0.75 ps, 1.53 ps
     - 0.000
     - 38, 2.8 s
   * - ala_ebufn_1, 1 to Z
     - pull, 0.5 fF, fine_3_200
     - 0.84, 1.32
     - 81.51 ps above 1.2044 ns
     - 0.77 ps, 1.69 ps
     - 0.000
     - 38, 2.7 s
   * - ala_ebufn_1, 1 to Z
     - tables (pull, 0.5 fF, cubic_07)
     - 0.84, 1.31
     - 81.64 ps above 1.2044 ns
     - 0.78 ps, 1.69 ps
     - 0.004
     - 38, 1.9 s
   * - kit ebufn_1, 0 to Z
     - charge
     - 0.38, 0.49
     - 3.13 ps above 0.0272 ns
     - 0.30 ps, 0.31 ps
     - 0.004
     - 38, 3.1 s
   * - kit ebufn_1, 0 to Z
     - pull, 20 fF, fine_3_200
     - 0.21, 0.13
     - 13.39 ps above 1.2044 ns
     - 0.60 ps, 0.63 ps
     - 0.000
     - 38, 2.9 s
   * - kit ebufn_1, 0 to Z
     - pull, 0.5 fF, fine_3_200
     - 0.47, 0.21
     - 12.46 ps above 1.2044 ns
     - 0.56 ps, 0.63 ps
     - 0.000
     - 38, 2.7 s
   * - kit ebufn_1, 0 to Z
     - tables (pull, 0.5 fF, cubic_07)
     - 0.47, 0.14
     - 12.40 ps above 1.2044 ns
     - 0.56 ps, 0.63 ps
     - 0.009
     - 38, 2.0 s
   * - kit ebufn_1, 1 to Z
     - charge
     - 3.27, 0.84
     - 26.95 ps above 0.1000 ns
     - 0.40 ps, 26.95 ps
     - 11.709
     - 38, 3.4 s
   * - kit ebufn_1, 1 to Z
     - pull, 20 fF, fine_3_200
     - 0.38, 0.47
     - 64.06 ps above 1.2044 ns
     - 0.79 ps, 1.54 ps
     - 0.000
     - 38, 3.2 s
   * - kit ebufn_1, 1 to Z
     - pull, 0.5 fF, fine_3_200
     - 0.38, 2.43
     - 76.83 ps above 1.2044 ns
     - 0.87 ps, 1.01 ps
     - 0.000
     - 38, 3.6 s
   * - kit ebufn_1, 1 to Z
     - tables (pull, 0.5 fF, cubic_07)
     - 0.38, 2.44
     - 76.86 ps above 1.2044 ns
     - 0.87 ps, 1.01 ps
     - 0.006
     - 38, 1.9 s

The pulled output moves by at most 1.69 ps over either pair, where the two other definitions jumped, and
by less than a hundredth of the bound with the window doubled. Its largest step lies in the widest
interval of the index and follows the slope of the delay, which falls as the slew grows and turns
negative above about 0.21 ns (ala_ebufn_1) and 0.32 ns (the kit's cell) on the 1 to Z edge, reaching
-298.1 ps on the kit's cell at 1.5 ns. The charge definition jumps on the kit's 1 to Z edge as before,
and a doubled window now moves its delay at 0.100 ns from 40.21 to 63.75 ps (11.7 times the bound),
because the half point at that slew lies where the tail's charge decides it.

The transition of the pulled 1 to Z edge misses the bound along the first index by 1.31 (ala_ebufn_1,
at 0.1382 ns) and 2.44 (the kit's cell, at 0.0507 ns). It is continuous there and bends: on the kit's
cell it falls from 38.4 ps at 0.01 ns to 27.2 ps at 0.0507 ns and rises again to 29.8 ps at 0.0742 ns.
The refinement of the tables splits such intervals, and the judging share decides whether a table meets
the bound after it.

The tables use the pulled output at 0.5 fF under cubic_07. The two rules gave delays within 0.13 ps of
each other on every edge, both held the doubled window to less than a hundredth of the bound, and both
took 38 transients an edge. cubic_07 took 1.9 to 2.0 s of ngspice an edge against 2.7 to 3.6 s for
fine_3_200 (1.3 to 2.0 s against 1.9 to 3.1 s in two earlier runs of the script at 23:40 and 23:51 UTC,
which gave the same figures otherwise, on a machine shared with other runs), and it is the rule of every
other table point. The charge definition remains as
the other definition of the one-point check below, and its faults stay in the tests as listed misses
(strict expected failures).

Check against the charge definition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_tristate.py`` compares the disable delay of ala_ebufn_1 at tt_027C_1v80 and a 0.1 ns slew
with the charge definition, and requires each edge to agree within a factor of 3, the largest ratio
measured on that cell being 2.74. From the run above, with the times at which the held current first
falls to a half and to a tenth of its value before the edge, counted from the input's 50% crossing:

.. list-table::
   :header-rows: 1

   * - cell and edge
     - R
     - charge total
     - charge delay
     - current at a half
     - current at a tenth
     - tables
     - ratio
   * - ala_ebufn_1, 0 to Z (cell_rise)
     - 20.4 kohm
     - 10.43 fC
     - 19.74 ps
     - 38.5 ps
     - 52.7 ps
     - 54.04 ps
     - 2.74
   * - ala_ebufn_1, 1 to Z (cell_fall)
     - 48.1 kohm
     - 1.04 fC
     - 40.30 ps
     - -23.0 ps
     - 21.4 ps
     - 32.34 ps
     - 0.80
   * - kit ebufn_1, 0 to Z (cell_rise)
     - 33.9 kohm
     - 7.29 fC
     - 22.55 ps
     - 44.1 ps
     - 62.4 ps
     - 68.41 ps
     - 3.03
   * - kit ebufn_1, 1 to Z (cell_fall)
     - 97.8 kohm
     - 0.567 fC
     - 40.21 ps
     - -18.0 ps
     - 22.8 ps
     - 50.35 ps
     - 1.25

The pulled output follows the held current: it places 1 to Z before 0 to Z on both cells, as the current
falls to a tenth. The factor does not tell a swapped assignment of the two edges of ala_ebufn_1. Swapped,
the ratios would be 54.04 / 40.30 = 1.34 and 32.34 / 19.74 = 1.64, both within the factor, and on 0 to Z
the swapped ratio lies nearer 1 than the true one, because the two definitions order the edges
differently. The test that asks each edge to lie nearer its own charge delay than the other edge's is a
listed miss. The factor holds for ala_ebufn_1 only: the kit's 0 to Z edge gives 3.03.

The three-state pin capacitance of ala_ebufn_1 at tt_027C_1v80 is 4.13 fF. A 10 fF capacitor added
at Z in a copy of the cell raises it by 10 fF within 1% (``tests/test_tristate.py``).
