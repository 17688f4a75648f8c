Timed paths
===========

Whole paths of a mapped design are timed twice: by OpenSTA from the library and the wires, and by ngspice
from the cells' transistor netlists with the same wires, the same input ramp and the same load. The design
is ``designs/adder_bus.v``, a 4-bit ripple-carry adder whose sum drives a bus that a second group of
drivers shares. ``make map`` maps it onto every library, proves it, writes its wires as SPEF and times it
(``README.md``, Mapping). ``atlimitarcs paths`` then times the paths of ``designs/adder_bus.paths`` at one
corner and prints ``worst_error_pct``, the largest absolute error of OpenSTA's arrival against ngspice's
delay over both edges of every path. The sign-off runs it at every corner of the own library, and the
specification's row paths holds the figure to at most 10%.

Design
------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``a[3:0]``, ``b[3:0]``
     - input
     - operands
   * - ``carry_in``
     - input
     - carry into bit 0
   * - ``en_sum``
     - input
     - drives ``{carry out, sum}`` onto ``y`` while high
   * - ``en_a``
     - input
     - drives ``{0, a}`` onto ``y`` while high
   * - ``y[4:0]``
     - output
     - the bus, high impedance while both enables are low

Each driver group has an enable of its own, because a single enable for both groups turns one on an
inverter stage before the other lets go, and the two then drive the bus against each other (R21 in
``doc/design_review.rst``). With both enables high the groups contend, which the testbench
``tests/adder_bus_tb.v`` expects as x on every bit where they disagree. The mapping proof takes the design's
own condition that no two drivers of the bus are on at once as its assumption (``chformal
-assert2assume`` on the design's side, ``equiv_simple -set-assumes``), so the two netlists are proven
equal wherever the design is defined. A gate netlist that enables a group at the wrong level still fails
the proof (``tests/test_techmap.py``).

Paths file
----------

Each line of ``designs/adder_bus.paths`` names a path, its start pin, its end pin and the level of every
other input port. A bus is written as one word with its bits in declared order (``a=0011`` sets
``a[3]`` to 0 and ``a[0]`` to 1), and the start pin's own bit is written ``-``. Every input must be given,
and every line is one vector.

The tool evaluates the mapped netlist over the recognised truth tables of its cells, once with the start
pin at 0 and once at 1, before any tool runs. A vector that leaves the end pin at the same level, or at
X, is refused with its path and line. Where the end pin is driven at one start level and Z at the other,
the start is an enable, and only its enabling edge is timed. A path must make its end pin both rise and
fall, so the enable path takes one line for each sum level. The five paths are:

.. list-table::
   :header-rows: 1

   * - path
     - start
     - end
     - vector
     - what it covers
   * - worst
     - ``b[0]``
     - ``y[3]``
     - a=0000 b=111- carry_in=1 en_sum=1 en_a=0
     - OpenSTA's worst path of the unconstrained netlist, through the carry chain; enters an a21oi at A2
   * - bus
     - ``a[3]``
     - ``y[3]``
     - a=-000 b=0000 carry_in=0 en_sum=0 en_a=1
     - the operand group's driver alone
   * - carry
     - ``carry_in``
     - ``y[4]``
     - a=0000 b=1111 en_sum=1 en_a=0
     - every bit propagates; enters an a21oi at A1
   * - side
     - ``a[2]``
     - ``y[3]``
     - a=0-00 b=0100 carry_in=0 en_sum=1 en_a=0
     - the generate term of bit 2; enters an a21oi at B1
   * - enable
     - ``en_sum``
     - ``y[0]``
     - a=0001 and a=0000, with b=0000 carry_in=0 en_a=0
     - the three-state enable arc, with the operand group held off

The command refuses to run when OpenSTA's worst path of the netlist, without case analysis, has a start
and end that no path of the file covers.

OpenSTA
-------

``flows/paths.tcl`` reads the library, the mapped netlist and its SPEF, and never an SDF: after
``read_sdf`` of the file that OpenSTA writes itself, every state group of a conditional arc takes the
unconditional value (R25). It times the ports against a virtual clock with the input transition and
output load of the map flow (0.1 ns and 0.01 pF). For every edge it holds the other inputs with
``set_case_analysis`` and reports the path from the start pin's edge to the end pin's edge
(``report_checks -rise_from ... -fall_to ...``). An edge for which OpenSTA finds no path is refused with
its path named. Every pin of the reported path must make the reported edge under the vector, so a path
through a pin that the vector holds is refused as well.

Path deck
---------

``pathdeck.build`` writes the mapped netlist as one ngspice deck:

* each instance is a call of its cell's subcircuit from ``cells/``, placed unchanged,
* a pin tied to a constant goes to its rail, so the spare input of each ala_nand3_1 is on VPWR and the A of
  the operand group's driver for ``y[4]`` on VGND,
* each net of the SPEF is its RC network, a capacitor to ground for every ``*CAP`` entry and a resistor
  for every ``*RES`` entry,
* a net of the netlist that the SPEF lacks, a ``*D_NET`` that the netlist lacks and a net whose
  connections differ are refused,
* every input port has a PWL source, and every output port the load of the OpenSTA script,
* a 0 V source in series with the output of every cell on a reported path measures the charge that the
  cell delivers into its net,
* each end pin of an enable path has a switch that holds it at a rail until it is released.

One deck a corner runs every vector one after the other, one transient each, so a corner costs one start
of ngspice. A combinational vector makes the start pin rise and then fall. An enable vector holds the end
pin at the rail opposite to its driven level, releases it 0.2 ns before the edge and makes the enabling
edge alone. Each edge is a straight ramp from rail to rail lasting the input transition over 0.6, the
library's slew definition, and is followed by a window of 0.3 ns plus twice OpenSTA's arrival. The delay is
taken from the start pin's 50% crossing to the last 50% crossing of the end pin in that window, and the end
pin must lie within 10% of VDD of its rail at the start and at the end of the window. The deck also takes
the 50% crossing of every pin of the reported path, which gives each stage's wire and cell delay, the 20%
and 80% crossings of every cell input and the charge out of every cell output.

The step rule path_3 keeps ngspice's own reltol of 1e-3 with a trtol of 3 and a largest step of the larger
of the smallest slew of the path and a half of the input ramp. Against path_reference (reltol 1e-5, trtol
0.2, steps of at most about 2 ps), the path delays at tt_027C_1v80 moved by at most 0.095% and no pin's
50% crossing by more than 0.96 ps, while the deck took 15.7 s of ngspice against 155.4 s (``python
doc/runs/path_step.py tt_027C_1v80``, 2026-12-21 00:33 UTC).

Figure and stage check
----------------------

The error of an edge is OpenSTA's arrival at the end pin less ngspice's delay, over ngspice's delay, in
percent. ``worst_error_pct`` is the largest absolute error over every edge of every path at the corner.
The report gives every path and edge, and for the edge of the worst error each stage's wire and cell delay
from both tools.

The last stage of that edge is then run alone, as a second simulation, from the hand-written templates of
the three-state check (``doc/three_state_check.rst``): its other inputs at their levels under the vector,
a straight input ramp with the 20% to 80% slew that the stage met in the path deck, and an external load of
the charge that the stage delivered into its net over VDD. Its delay must agree with the stage's delay in
the path deck within the arc bound (5% or 2 ps), or the command fails.

Results
-------

``atlimitarcs paths --corner CORNER`` at each corner, 2026-12-21 00:31 UTC, from the libraries of
``make lib`` and the netlists of ``make map`` of the same code. Times are in ps. The ngspice seconds were
taken on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - path
     - start edge
     - end edge
     - tt_027C_1v80 OpenSTA / ngspice / error
     - ss_n40C_1v60
     - ss_027C_1v60
     - ss_125C_1v60
   * - worst
     - b[0] rise
     - y[3] fall
     - 1039.6 / 1059.4 / -1.87%
     - 1675.9 / 1726.6 / -2.94%
     - 1633.7 / 1695.6 / -3.65%
     - 1629.3 / 1679.4 / -2.98%
   * - worst
     - b[0] fall
     - y[3] rise
     - 1212.6 / 1220.2 / -0.62%
     - 2039.0 / 2080.6 / -2.00%
     - 1940.3 / 1985.7 / -2.29%
     - 1871.3 / 1900.9 / -1.56%
   * - bus
     - a[3] rise
     - y[3] rise
     - 235.7 / 234.1 / +0.68%
     - 425.4 / 429.6 / -0.98%
     - 375.1 / 375.2 / -0.02%
     - 327.1 / 323.7 / +1.06%
   * - bus
     - a[3] fall
     - y[3] fall
     - 184.9 / 188.0 / -1.64%
     - 265.4 / 266.5 / -0.41%
     - 265.2 / 266.7 / -0.56%
     - 269.5 / 272.1 / -0.94%
   * - carry
     - carry_in rise
     - y[4] rise
     - 946.8 / 972.3 / -2.62%
     - 1574.4 / 1639.4 / -3.97%
     - 1500.3 / 1571.9 / -4.55%
     - 1457.7 / 1516.4 / -3.87%
   * - carry
     - carry_in fall
     - y[4] fall
     - 912.9 / 909.3 / +0.40%
     - 1481.5 / 1493.4 / -0.80%
     - 1445.4 / 1463.2 / -1.22%
     - 1434.5 / 1444.0 / -0.66%
   * - side
     - a[2] rise
     - y[3] rise
     - 668.0 / 662.0 / +0.90%
     - 1118.5 / 1136.0 / -1.54%
     - 1060.3 / 1074.7 / -1.34%
     - 1023.2 / 1018.0 / +0.51%
   * - side
     - a[2] fall
     - y[3] fall
     - 594.3 / 586.8 / +1.27%
     - 988.8 / 977.0 / +1.20%
     - 932.0 / 930.8 / +0.13%
     - 890.5 / 892.1 / -0.18%
   * - enable
     - en_sum rise
     - y[0] rise
     - 321.2 / 300.6 / +6.84%
     - 521.7 / 500.2 / +4.30%
     - 483.8 / 461.1 / +4.93%
     - 450.6 / 427.5 / +5.40%
   * - enable
     - en_sum rise
     - y[0] fall
     - 261.1 / 249.1 / +4.83%
     - 359.3 / 360.2 / -0.26%
     - 373.9 / 369.3 / +1.23%
     - 400.6 / 384.5 / +4.18%

.. list-table::
   :header-rows: 1

   * - corner
     - worst_error_pct
     - last stage alone against the path deck
     - ngspice seconds, path deck and stage deck
   * - tt_027C_1v80
     - 6.84
     - 218.9 against 213.3 ps (+2.64%)
     - 18.3 and 0.5
   * - ss_n40C_1v60
     - 4.30
     - 395.2 against 396.9 ps (-0.42%)
     - 14.8 and 0.5
   * - ss_027C_1v60
     - 4.93
     - 351.0 against 351.9 ps (-0.26%)
     - 17.6 and 0.6
   * - ss_125C_1v60
     - 5.40
     - 307.3 against 307.2 ps (+0.03%)
     - 12.1 and 0.5

In CI the sign-off runs the bench at the four corners beside the verify bench. On two cores (``taskset
-c 6,7 signoff run signoff/atlimitarcs.toml --only spec`` in a clean clone on the build of its CI run,
2026-12-21 02:21 and 02:25 UTC) the spec check took 222 s with the paths bench and 156 s with the bench
left out.

The enable path rising is the worst edge at every corner, and its stage table puts the error in the
inverter ``_108_`` that drives the TE_B pins of the five sum drivers. Each stage of that edge was run alone
at tt_027C_1v80 (``python doc/runs/path_stages.py tt_027C_1v80``, 2026-12-21 00:32 UTC):

.. list-table::
   :header-rows: 1

   * - stage
     - input slew (ps)
     - load (fF)
     - OpenSTA (ps)
     - path deck (ps)
     - alone (ps)
   * - ``_108_`` ala_inv_1 A to Y
     - 100.0
     - 17.68
     - 101.8
     - 86.4
     - 102.4
   * - ``_105_`` ala_ebufn_1 TE_B to Z
     - 84.7
     - 20.28
     - 218.5
     - 213.3
     - 218.9

The inverter alone, into a capacitor of the charge that the five TE_B inputs and their wire draw over a
whole edge, agrees with OpenSTA, whose load is the sum of the TE_B pin capacitances, each defined by the
same charge. In the path deck the same inverter takes 16.0 ps less. A single capacitance of a whole edge's
charge therefore overstates the load that the TE_B inputs present to their driver up to its 50% crossing.

Conditional arcs and the SDF
----------------------------

The map flow (``atlimitarcs sta``) has OpenSTA write the SDF (kept as ``adder_bus.opensta.sdf``) and then
tests one conditional arc: the COND entry of the SDF whose values differ most from the unconditional
IOPATH of the same ports is timed with its side pins held by case analysis, before ``read_sdf`` and after
it. OpenSTA writes the unconditional IOPATH after the COND entries, and reading that order back gives
every state the unconditional value: at tt_027C_1v80 the B1 to Y arc of ``_065_`` under A1=0 A2=0 rises
in 68.1 ps before the read and in 100.4 ps after it (the commands of ``make map`` for tt_027C_1v80,
2026-12-21 00:31 UTC). Where the values are lost, the flow writes the SDF again with each unconditional
entry ahead of its COND entries, reads that file back and requires the arc's delays to agree with those
before the read within the SDF's rounding (0.2 ps). It then gives 68.2 ps. The SDF that the map flow reads
back, and that ``designs/samples/`` holds, is the rewritten one. A library without conditional arcs (the
kit reference library) has nothing to lose, and the flow reads OpenSTA's own order.
