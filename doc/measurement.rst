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
voltage of combinational and enable points. The straight line misses the crossing by about the square of
the step times the edge's curvature, and the cubic by its fourth power, so the step can be longer at the
same error. A point whose samples do not bracket the crossing fails. The input crossings stay on the
straight line, because the input is straight there. The charge of an input capacitance and the charge of
a disable point are integrals of a source current over the time points, which a cubic crossing does not
help, so both are measured under the straight-line rule fine_3_200.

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
     - enable input at 50% until the charge that the output stage delivers into an output held at VDD/2
       by an ideal source, counted from the input's 50% crossing, reaches 50% of its total, for the last
       time. The total is read at the end of the transient, at least 1.5 ns after the input edge
   * - disable transition
     - the time from 20% to 80% of the same charge, each level at its last crossing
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

A stage that lets go exponentially delivers its charge along the curve of an RC's voltage, so 50% of the
charge corresponds to the delay threshold and 20% to 80% to the slew thresholds, which are taken from the
kit header. The charge is the integral of the holding source's current (ngspice's ``integ``) less its
value at the input's 50% crossing. The gate of the enable device couples the input edge into the held
output, so the charge need not grow steadily while the input ramps, and each level is taken at its last
crossing. The held output makes the load irrelevant to the disable arc, so one transient serves each slew
of its table. A disable point fails when the enabled stage drives less than 1 uA, or current of the wrong
sign, into the held output before the edge, when it still drives more than a tenth of that current at the
end of the transient, or when the total charge has the wrong sign or is less than the charge that the
driving current delivers in 1 ps, which leaves no half that the step can place. In
``tests/test_tristate.py`` a behavioural source whose current falls as exp(-t / 30 ps) from the input's
50% crossing takes the place of the stage, and the measurement gives 30 ps times ln 2 and ln 4 within
0.3 ps. Doubling the window must move no disable point by more than a tenth of the arc bound.

Choice of the disable definition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A disable delay must be continuous in slew and load. The last crossing of a tenth of the held current,
which the tables used before, is not: on the kit's ebufn_1 it jumped by 19 ps between slews of 0.0231 and
0.0249 ns (:doc:`kitref`). Two definitions meant to be continuous were run over a slew index on
ala_ebufn_1 at tt_027C_1v80 and the kit's ebufn_1 at tt_025C_1v80: the charge definition above, and the
output pulled towards the opposite rail through R = 3 VDD / I, I being the current that the stage drives
into the held output, departing by 10% of VDD from its driven level, with 0.5 fF and with 20 fF on the
output. The slews are the first index to 1.5 ns (eight points from 0.01 ns), its midpoints, and 0.0231
and 0.0249 ns. Every transient ran under fine_3_200, once with its own window and once with the window
doubled. The ratio is the worst bilinear error along the slew axis at the index midpoints over the arc
bound (5% or 2 ps). The largest step is the largest change between neighbouring slews, named by the slew
at its lower end, and the pair is the change from 0.0231 to 0.0249 ns. The window column is the largest
move with the window doubled, over the bound. From ``python doc/runs/disable_definitions.py`` with
PDK_ROOT=/opt/pdk, run from 23:31 to 23:33 UTC on 2026-12-20 on an empty cache (416 transients):

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - definition
     - ratio
     - largest step
     - pair
     - window
   * - ala_ebufn_1
     - 0 to Z
     - charge delay
     - 0.35
     - 3.33 ps above 0.0742 ns
     - 0.29 ps
     - 0.039
   * - ala_ebufn_1
     - 0 to Z
     - charge transition
     - 0.45
     - 4.84 ps above 0.0742 ns
     - 0.38 ps
     - 0.077
   * - ala_ebufn_1
     - 0 to Z
     - pull 20.4 kohm, 0.5 fF
     - 0.56
     - 14.42 ps above 1.2044 ns
     - 0.57 ps
     - 0.019
   * - ala_ebufn_1
     - 0 to Z
     - pull 20.4 kohm, 20 fF
     - 0.27
     - 14.29 ps above 1.2044 ns
     - 0.58 ps
     - 0.007
   * - ala_ebufn_1
     - 1 to Z
     - charge delay
     - 0.76
     - 16.83 ps above 0.9088 ns
     - 0.69 ps
     - 0.038
   * - ala_ebufn_1
     - 1 to Z
     - charge transition
     - 0.72
     - 42.23 ps above 0.9088 ns
     - 2.30 ps
     - 0.298
   * - ala_ebufn_1
     - 1 to Z
     - pull 48.1 kohm, 0.5 fF
     - 0.84
     - 81.61 ps above 1.2044 ns
     - 0.77 ps
     - 0.013
   * - ala_ebufn_1
     - 1 to Z
     - pull 48.1 kohm, 20 fF
     - 0.23
     - 73.96 ps above 1.2044 ns
     - 0.44 ps
     - 0.000
   * - kit ebufn_1
     - 0 to Z
     - charge delay
     - 0.38
     - 3.94 ps above 0.0742 ns
     - 0.30 ps
     - 0.002
   * - kit ebufn_1
     - 0 to Z
     - charge transition
     - 0.49
     - 5.65 ps above 0.0742 ns
     - 0.39 ps
     - 0.004
   * - kit ebufn_1
     - 0 to Z
     - pull 33.9 kohm, 0.5 fF
     - 0.47
     - 12.46 ps above 1.2044 ns
     - 0.56 ps
     - 0.010
   * - kit ebufn_1
     - 0 to Z
     - pull 33.9 kohm, 20 fF
     - 0.21
     - 13.38 ps above 1.2044 ns
     - 0.59 ps
     - 0.000
   * - kit ebufn_1
     - 1 to Z
     - charge delay
     - 3.27
     - 52.48 ps above 0.0742 ns
     - 0.40 ps
     - 0.168
   * - kit ebufn_1
     - 1 to Z
     - charge transition
     - 0.84
     - 63.72 ps above 0.0742 ns
     - 3.44 ps
     - 0.343
   * - kit ebufn_1
     - 1 to Z
     - pull 97.8 kohm, 0.5 fF
     - 0.38
     - 76.73 ps above 1.2044 ns
     - 0.87 ps
     - 0.000
   * - kit ebufn_1
     - 1 to Z
     - pull 97.8 kohm, 20 fF
     - 0.38
     - 64.09 ps above 1.2044 ns
     - 0.68 ps
     - 0.000

The pulled output is continuous and hardly moves with the window, but its delay is set by the resistor
and the load more than by the stage. On the kit's 1 to Z edge at 0.01 ns it is 85.3 ps with 0.5 fF and
311.1 ps with 20 fF, where the charge gives 15.6 ps. With 0.5 fF the 1 to Z delay turns negative above
about 0.21 ns (ala_ebufn_1) and 0.32 ns (the kit's cell), reaching -347.9 ps and -298.1 ps at 1.5 ns,
because the p devices weaken while the input ramps and the pulled output departs by 10% of VDD before
the input's 50% crossing.

The charge definition holds the bound along the slew axis on both edges of ala_ebufn_1 and on the kit's
0 to Z edge, and moves by at most 0.69 ps over the pair where the current crossing jumped. It misses in
three ways:

* On the kit's 1 to Z edge, the node between the two p devices discharges into Z through the data device
  after the stage lets go, and that tail brings about half of the charge. The half point lies at the
  border between the two parts, so the delay moves from 40.2 to 67.2 ps between slews of 0.100 and
  0.105 ns, and the slew axis misses the bound by 3.27 times.
* The 80% point of the 1 to Z edges lies on that slow tail, where a change of the total by a fraction of
  a percent moves it by several picoseconds. A doubled window moves the 1 to Z transitions by 0.30
  (ala_ebufn_1) and 0.34 (the kit's cell) of the bound and the kit's 1 to Z delay by 0.17, past the
  tenth that the window rule allows.
* The charge does not follow the time at which the stage lets go, as the table below shows. The n side
  keeps its full current until TE_B has passed through the inverter, and half of its charge has flowed
  while the current is still above half of its value. The p side has lost half of its current before
  the input's 50% crossing, and the inner node's tail puts half of its charge after the current has
  fallen to a tenth. The charge definition therefore places 0 to Z before 1 to Z on both cells, the
  reverse of the order in which the held current falls to a tenth.

The tables use the charge definition, which needs neither a resistor nor a load of its own and gave no
negative delay on either cell. The run does not settle the choice in its favour, and the three misses above are listed
in ``tests/test_tristate.py`` and ``tests/test_kit_findings.py`` (strict expected failures). The kit's
disable arc stays out of the kit reference library at every corner where its table misses the judging
share.

Check against the pulled output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_tristate.py`` compares the disable delay of ala_ebufn_1 at tt_027C_1v80, a 0.1 ns slew and
0.5 fF with the pulled output of the run above and requires each edge to agree within a factor of 3,
the largest ratio measured on that cell being 2.74. From the same run, with the times at which the held
current first falls to a half and to a tenth of its value before the edge, counted from the input's 50%
crossing:

.. list-table::
   :header-rows: 1

   * - cell and edge
     - R
     - charge total
     - charge delay
     - current at a half
     - current at a tenth
     - pulled output
     - ratio
   * - ala_ebufn_1, 0 to Z (cell_rise)
     - 20.4 kohm
     - 10.43 fC
     - 19.74 ps
     - 38.5 ps
     - 52.7 ps
     - 54.05 ps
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

The factor does not tell a swapped assignment of the two edges of ala_ebufn_1. Swapped, the ratios
would be 54.05 / 40.30 = 1.34 and 32.34 / 19.74 = 1.64, both within the factor, and on 0 to Z the swapped
ratio lies nearer 1 than the true one, because the two definitions order the edges differently. The test
that asks each edge to lie nearer its own pulled delay than the other edge's is a listed miss. The factor
holds for ala_ebufn_1 only: the kit's 0 to Z edge gives 3.03.

The three-state pin capacitance of ala_ebufn_1 at tt_027C_1v80 is 4.13 fF. A 10 fF capacitor added
at Z in a copy of the cell raises it by 10 fF within 1% (``tests/test_tristate.py``).
