Three-state tables check
========================

A three-state output carries a pin capacitance (4.13 fF for the Z of ala_ebufn_1 at tt_027C_1v80).
OpenSTA sums the capacitance of every pin on a net, the driving pin included, so index_2 of such an
output's tables is the total capacitance of the net. Each of its tables is therefore measured with an
external load of the index value less the pin capacitance. signoff's arcs check places the whole index
value as the load, so its items of these tables stand on ``signoff/pending`` as 'tool:' rows, and the
check described here stands in for them. ``atlimitarcs verify`` runs it and prints the figure
``three_state_tables``, which the specification holds to at most 1.

The check compares every table of every three-state output with direct ngspice runs. Its decks are
written apart from the table code. They share the deck writer's netlist, supplies, models, step rules and
job pool, but none of the code that sets up an arc, starts its input or assigns a measurement to a
table, so a fault in that assignment is not repeated by the check.

Tables and points
-----------------

The check reads the tables from the cell's results file, ``build/cells/CORNER/CELL.json``, which holds
the values that the Liberty is written from, in library units (ns and pF). An output is checked when the
recognised truth table has a Z for some input vector. Its written pin must then carry a
``three_state`` and a ``capacitance``, and every table that the truth table calls for must be present.

Every table of every timing group of the output is checked: cell_rise, rise_transition, cell_fall and
fall_transition of the data arc (A to Z) and of the enable and disable arcs (TE_B to Z). Each table is
simulated at every grid point of its own index and at the centre of every grid cell, where both the
slew and the net capacitance lie halfway between their grid values. The written value at a centre is
the bilinear lookup that OpenSTA makes (``interpolate.bilinear``). At each point the output carries a
capacitor of the net capacitance less the pin capacitance of the results file.

The error of a point is the difference between the written and the direct value over the arc bound,
max(5% of the direct value, 2 ps). The figure is the worst such ratio over every point of every table of
the cells given to ``--cells``. A table of a group with ``when`` is compared with the slowest of the
side states that the ``when`` allows, and a table of a group without it with the slowest of every side
state in which the edge occurs, as the unconditional group is defined.

A disable point places a fixed 0.5 fF outside the pin, whatever the index value, so it does not depend on
the load. Each slew of a disable table (grid slews and centre slews) is simulated once. A grid slew's
value is compared with every written value of its row, and a centre slew's value with the lookup at every
centre of that slew.

Templates
---------

Each arc kind and output edge has a template of its own in ``src/atlimitarcs/decks/``. A template is a
whole deck with one point in its control block. The check fills the circuit once for a cell, corner,
input and side state, and the control block once for every point, so that a deck holds many points and
ngspice starts once for up to 64 of them. The template is chosen from the group's timing_type and the
table's name alone. Its title line names the output's starting and final levels, and the check refuses a
template whose title does not agree with Liberty's naming of the table.

.. list-table::
   :header-rows: 1

   * - template
     - group
     - tables
     - output
   * - ``three_state_data_rise.sp``
     - combinational
     - cell_rise, rise_transition
     - 0 to 1
   * - ``three_state_data_fall.sp``
     - combinational
     - cell_fall, fall_transition
     - 1 to 0
   * - ``three_state_enable_rise.sp``
     - three_state_enable
     - cell_rise, rise_transition
     - Z to 1, held at 0 until released
   * - ``three_state_enable_fall.sp``
     - three_state_enable
     - cell_fall, fall_transition
     - Z to 0, held at 1 until released
   * - ``three_state_disable_rise.sp``
     - three_state_disable
     - cell_rise, rise_transition
     - 0 to Z
   * - ``three_state_disable_fall.sp``
     - three_state_disable
     - cell_fall, fall_transition
     - 1 to Z

The direction of the input edge comes from the recognised truth table. For a template from level a to
level b and the group's related pin, the check looks for every state of the other inputs and every
starting level of the pin at which the truth table gives a before the pin's edge and b after it. For
ala_ebufn_1, TE_B disables at 1, so its enable edges fall and its disable edges rise, and A rises to raise
Z. A cell whose enable is active high gets the opposite edges from the same search. A table for which
the search finds no edge, or an edge for which the results file has no table, fails.

Measurement
-----------

The definitions are those of :doc:`measurement`, with the thresholds and the slew derate of the kit
header. The input is a straight ramp from rail to rail lasting slew / (0.8 - 0.2) times the derate.

.. list-table::
   :header-rows: 1

   * - point
     - sequence
     - delay and transition
   * - data
     - the side inputs are held, the output rests at its starting level, the input makes one edge
     - input at 50% to output at 50%; output from 20% to 80% (or 80% to 20%) divided by the derate
   * - enable
     - the enabled stage drives the output to its final level, the input disables it, a 1 kohm switch
       holds the output at the opposite rail for 2 ns (or ten times 1 kohm times the load plus 10 fF,
       if longer), the switch opens and 0.5 ns later the input makes the enabling edge
     - as for data
   * - disable
     - an ``op`` with the output held at VDD/2 through 1 milliohm reads the current I that the enabled stage
       drives into it, the hold is opened, a resistor of 3 VDD / I pulls the output (0.5 fF) towards the
       opposite rail, and the input makes the disabling edge
     - input at 50% to the output departing by 10% of VDD from its level before the edge (delay); the
       time between its departures by 2% and 8% of VDD, divided by the derate (transition)

The switch holds the output as another driver on its net would hold it for a cycle. The inner node
between the stage's two devices follows the output through the data device meanwhile, so the enable edge
depends on that history, which an initial condition on the output alone would not give. Each output
crossing of a data or enable point is taken as the last one of its level after the input edge starts,
and each departure of a disable point as the first. The template names the direction of the departure
and the rail of the pull itself, and sets the pull with ``alter rpull_$output = $$&pull`` after the op.

Every point runs under the step rule of the tables (``steps.DEFAULT``, cubic crossings). The expected
output transition that sets a rule's largest step is the slowest
written data or enable transition of the output at the first slew of each index and the point's net
capacitance, and the expected delay is taken the same way. A point runs for 0.1 ns plus six expected
transitions plus two expected delays after its input ramp (1.5 ns at least for a disable point).

A point fails, and with it the check, when:

* the output of a data or enable point lies more than 1% of VDD from its rail before the edge, after the
  enable history drives it, or 1 ps before the end of the transient,
* the stage of a disable point drives less than 1 uA towards its level into the output held at VDD/2,
  the pulled output stands more than 20% of VDD from its driven level before the edge, or it has not
  departed by more than 10% of VDD at the end of the window,
* a crossing is missing or ngspice reports an error.

Results file
------------

The check fails before any simulation when the results file of a cell with a three-state output is
missing or garbled, when the cell is left out of the library, when the pin has no capacitance or no
``three_state``, when an index does not rise, when a table does not match its indices, or when the first
index_2 value is not above the pin capacitance (no external load would remain). A library built before
the load rule of three-state outputs has index_2 values from 0.5 fF and is refused for that reason.

Output
------

``atlimitarcs verify --corner CORNER --cells ...`` prints, after its other figures, these lines for the
cells that have a three-state output. A run whose cells have none prints none of them.

.. list-table::
   :header-rows: 1

   * - line
     - contents
   * - ``# CORNER CELL OUTPUT GROUP TABLE: ...``
     - one line per table: its worst ratio, whether at a grid point or a centre, the slew, the net
       capacitance, the external load, the written and the direct value
   * - ``# CORNER three_state_tables: ...``
     - the count of tables, of points checked, of transients and the ngspice seconds of the check's decks
   * - ``three_state_tables = X``
     - the figure

Tables of one edge (cell_rise and rise_transition) share their transients, and a disable transient
serves a whole row, so a check has fewer transients than points.

Agreement with the table code
-----------------------------

``doc/runs/three_state_agreement.py`` applies ``tests/faults/three_state_whole_index.patch``, which places
the whole index value as the load, to a copy of the package and runs the check on a results file built
before the load rule, whose tables were measured with the whole index as the load. Where both place the
same load, the check's own decks reproduce the table code. The runs below were made on 2026-12-20
from 23:14:46 UTC with ``python doc/runs/three_state_agreement.py CORNER build/cells/CORNER/ala_ebufn_1.json``
on the results that ``atlimitarcs lib`` wrote for the six cells at the four corners at 23:08 UTC. At
tt_027C_1v80 their indices were 9 x 8 (A to Z), 8 x 8 (enable) and 14 x 8 (disable).

.. list-table::
   :header-rows: 1

   * - corner
     - worst data or enable table (share of the bound)
     - transients
     - ngspice seconds
   * - tt_027C_1v80
     - 0.524 (enable cell_rise, centre at 1.204 ns and 21.4 fF)
     - 536
     - 26.2
   * - ss_n40C_1v60
     - 0.395 (enable rise_transition)
     - 502
     - 25.9
   * - ss_027C_1v60
     - 0.338 (enable rise_transition)
     - 532
     - 24.0
   * - ss_125C_1v60
     - 0.457 (enable cell_rise)
     - 520
     - 24.0

Every worst point lies at a cell centre, where the bilinear lookup itself errs. The disable tables of
that build were measured by the earlier definition (the held current falling below a tenth of its value),
and their worst points lie 9.4 to 36.0 times the bound from the check.

With the disable tables measured by the pulled output, ``atlimitarcs verify --cells ala_ebufn_1 --corner
tt_027C_1v80 --jobs 2``, run at 23:46 UTC on 2026-12-20 on the results that ``atlimitarcs lib --cells
ala_ebufn_1`` wrote at 23:44 UTC, gave ``three_state_tables = 0.524165`` (enable cell_rise, 12 tables,
1536 points, 520 transients, 22.6 s of ngspice). Its disable tables lay within 0.401 (cell_rise), 0.113
(rise_transition), 0.250 (cell_fall) and 0.389 (fall_transition) of the bound, each at a centre.

The tests (``tests/test_three_state_check.py``) compare one data point with a deck written by hand at
the index less the pin capacitance, and show that the whole index, or twice the external load, each
moves that point by more than the bound. In the run of ``pytest -s tests/test_three_state_check.py -k
hand`` on 2026-12-20 at 23:17 UTC, A rising at 0.05 ns into 1 fF at tt_027C_1v80 took 72.708 ps by hand
and 72.711 ps in the check, and the hand deck moved by 9.27 times the bound at the whole index (5.13 fF)
and by 2.32 times at twice the load (2 fF). A copy with the fault patch applied gives a figure above 1
on tables that the clean check passes, and so does a swap of the rise and fall tables of the enable
group or of the disable group.
