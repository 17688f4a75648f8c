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
voltage of combinational and enable points and for the held current of disable points. The straight line
misses the crossing by about the square of the step times the edge's curvature, and the cubic by its
fourth power, so the step can be longer at the same error. A point whose samples do not bracket the
crossing fails. The input crossings stay on the straight line, because the input is straight there.
The charge of an input capacitance is the integral of the source current over the time points, which a
cubic crossing does not help, so it is measured under the straight-line rule fine_3_200.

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
     - enable input at 50% to output at 50%, with the output node starting at the opposite rail
       (``.ic``) and the load on the output
   * - enable transition
     - output from 20% to 80% (or 80% to 20%) after the enable edge
   * - disable delay
     - enable input at 50% until the current that the output stage drives into an output held at
       VDD/2 by an ideal source falls below 10% of its value before the edge, for the last time
   * - disable transition
     - the time that this current takes from 80% to 20% of its value before the edge, for the last
       time each
   * - three-state pin capacitance
     - charge drawn from an ideal ramp at the output over one edge while the driver is off, divided by
       VDD, the largest over the states that turn the driver off

The gate of the enable device couples the input edge into the held output, which adds a pulse of
current while the input ramps, so each disable level is taken at its last crossing. The held output
makes the load irrelevant to the disable arc, so one transient serves each slew of its table. A disable
point fails when the enabled stage drives less than 1 uA, or current of the wrong sign, into the held
output, or when it still drives more than a tenth of that current at the end of the transient.

The disable delay is compared with a second simulation in ``tests/test_tristate.py``. There the output
carries 0.5 fF and is pulled to the opposite rail through a resistor of 3 VDD / I, I being the current
that the stage drives into the held output, and the delay runs from the input at 50% until the output
departs from its driven level by 10% of VDD. The test requires each edge to agree within a factor of
1.6 and to lie nearer its own edge than the other one. At ala_ebufn_1, tt_027C_1v80 and a 0.1 ns input
slew, from that test's simulations on 2026-12-19:

.. list-table::
   :header-rows: 1

   * - edge
     - held output
     - pulled output
     - difference
   * - 0 to Z (cell_rise), R = 20.4 kohm
     - 52.7 ps
     - 54.1 ps
     - +1.4 ps (+3%)
   * - 1 to Z (cell_fall), R = 48.1 kohm
     - 21.4 ps
     - 32.3 ps
     - +10.9 ps (+51%)

The pulled output of the 1 to Z edge stands at 1.65 V before the edge, so its p devices leave the
linear region and its departure includes the resistor's charging of the output. The two definitions
therefore agree closely on the n side and only within a factor of 1.6 on the weaker p side, while the
two edges themselves differ by a factor of 2.5.

The three-state pin capacitance of ala_ebufn_1 at tt_027C_1v80 is 4.13 fF. A 10 fF capacitor added
at Z in a copy of the cell raises it by 10 fF within 1% (``tests/test_tristate.py``).
