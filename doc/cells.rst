Cell set
========

The cells are transistor netlists in ``cells/NAME.spice``, drawn from ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt`` devices with l = 0.15 um. Each has a functional Verilog model in
``cells/NAME.v``, written by hand, whose function recognition must reproduce (``atlimitarcs arcs
cells/NAME.spice --expect cells/NAME.v``). Every cell has the supply pins VPWR, VGND, VPB and VNB.

Device sizes are read in micrometres, in the kit's scaled form (w=650000u is 0.65 um) or bare (w=0.65),
because the kit's model files set ``.option scale=1.0u``. ngspice picks a model bin by the length and by the
width of one finger (w/nf), taking a bin as lmin <= size < lmax, and stops on a device that falls in no bin
with a message that names neither the netlist nor its line. The reader therefore holds each device to the
bins of its kit model (the ``.model NAME.N`` lines that the device's subcircuit places, through a wrapper
where there is one) and refuses one that falls in none with its file, line, size and the bins' range. The
commands that simulate check every corner's process, and ``atlimitarcs arcs``, which has no corner, checks
the tt section. The combined models share one ``models_fet.spice`` over all sections, so the bins are the same
at every corner of this kit (nfet_01v8 and pfet_01v8_hvt: l 0.15 to 20.2 um, w 0.42 to 1010 um a finger).

.. list-table::
   :header-rows: 1

   * - cell
     - inputs
     - output
     - function (as recognised)
     - three_state
   * - ala_inv_1
     - A
     - Y
     - ``!A``
     -
   * - ala_inv_4
     - A
     - Y
     - ``!A``
     -
   * - ala_nand3_1
     - A, B, C
     - Y
     - ``!A | !B | !C``
     -
   * - ala_a21oi_1
     - A1, A2, B1
     - Y
     - ``(!A1&!B1) | (!A2&!B1)``
     -
   * - ala_mux2_1
     - A0, A1, S
     - X
     - ``(A0&!S) | (A1&S)``
     -
   * - ala_ebufn_1
     - A, TE_B
     - Z
     - ``A``
     - ``TE_B``

ala_mux2_1 passes A0 and A1 through transmission gates on their channels and restores the gate node
with two inverters, so recognition meets data pins on channels. ala_ebufn_1 places its enable devices
next to the rails and its data devices next to Z. A data device that conducts while the stage is off
then ties its inner node to Z, so an enable edge shares no charge with the output. With the enable
devices next to Z, the first layout of the cell dropped the output by charge sharing as soon as it was
enabled, which made the enable transition jump with the load.

Arcs
----

Each arc is listed with its side states, the assignments of the other inputs under which the output
follows the input, and the output levels at the input's 0 and 1. Every arc and state is confirmed in
ngspice at every corner before it is measured (see Confirmation below).

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - timing_type
     - timing_sense
     - side states (levels)
   * - ala_inv_1, ala_inv_4
     - A -> Y
     - combinational
     - negative_unate
     - always (1 to 0)
   * - ala_nand3_1
     - A -> Y
     - combinational
     - negative_unate
     - B&C (1 to 0)
   * -
     - B -> Y
     - combinational
     - negative_unate
     - A&C (1 to 0)
   * -
     - C -> Y
     - combinational
     - negative_unate
     - A&B (1 to 0)
   * - ala_a21oi_1
     - A1 -> Y
     - combinational
     - negative_unate
     - A2&!B1 (1 to 0)
   * -
     - A2 -> Y
     - combinational
     - negative_unate
     - A1&!B1 (1 to 0)
   * -
     - B1 -> Y
     - combinational
     - negative_unate
     - !A1&!A2, !A1&A2, A1&!A2 (1 to 0)
   * - ala_mux2_1
     - A0 -> X
     - combinational
     - positive_unate
     - !A1&!S, A1&!S (0 to 1)
   * -
     - A1 -> X
     - combinational
     - positive_unate
     - !A0&S, A0&S (0 to 1)
   * -
     - S -> X
     - combinational
     - non_unate
     - !A0&A1 (0 to 1), A0&!A1 (1 to 0)
   * - ala_ebufn_1
     - A -> Z
     - combinational
     - positive_unate
     - !TE_B (0 to 1)
   * -
     - TE_B -> Z
     - three_state_enable
     - negative_unate
     - !A (0 to Z), A (1 to Z)
   * -
     - TE_B -> Z
     - three_state_disable
     - positive_unate
     - !A (0 to Z), A (1 to Z)

A combinational arc with more than one side state is written as one timing group without ``when``,
whose every entry is the slowest state at that point, and one group per state with ``when`` and
``sdf_cond``. Each state group carries the sense that the arc has in its own state, and the
unconditional group the sense over all states: S of ala_mux2_1 is non_unate, positive_unate under
``!A0&A1`` and negative_unate under ``A0&!A1``. Each state of a three-state arc fills the tables of one output edge only (Z to 1 or 1 to
Z with A high, Z to 0 or 0 to Z with A low), so its single group holds exactly what each state
measured and no state groups are written. With the states counted, a corner has 21 tables: one each
for the inverters, three for ala_nand3_1, five for ala_a21oi_1, six for ala_mux2_1 and five for
ala_ebufn_1.

The Verilog models carry ``specify`` delays at tt_027C_1v80 with a 0.1 ns input slew into 5 fF, the
slowest state of each combinational arc, rounded to 1 ps. ``tests/test_specify.py`` simulates each of
them again. The ``specify`` block of ala_ebufn_1 also holds its TE_B entries: the enable delays for
Z to 1 and Z to 0, the disable delays for 0 to Z and 1 to Z, and the enable delays again for 0 to 1
and 1 to 0, which the pin cannot cause alone.

Confirmation
------------

One ngspice deck per cell and corner checks what recognition found before any table is measured. The
inputs of the cell step through a list of vectors with 20 ps edges, and every output carries 1 fF. The
list starts with the arc sequence, in which every input toggles 0, 1, 0 in every state of the other
inputs, so that each arc and side state makes both of its edges. The held walk follows it. A vector
lasts 2 ns in the arc sequence and 1 ns in the held walk, and 60 ns wherever an output is Z, so that the
output can follow the weak pull. The first disagreement refuses the cell at that corner.

.. list-table::
   :header-rows: 1

   * - check
     - rule
   * - settled level
     - at the end of every vector, a driven output lies within 10% of VDD of the rail that the truth
       table gives
   * - Z output
     - a 1 Mohm resistor pulls the output to 0.3 VDD over the first half of the vector and to 0.7 VDD
       over the second, and the output follows each level within 10% of VDD
   * - sense
     - each arc's sense agrees with the output levels of every side state
   * - held output
     - an output that the truth table keeps at one driven level while exactly one input switches stays
       on its side of the delay threshold (the kit header's output threshold, 50% of VDD)

A held toggle is a switch of one input from vector v to vector v' under which an output is driven at the
same level in both. The held walk runs every held toggle after every input vector u of the cell as the
vector before v, so that every level to which one earlier vector drives an inner node is met, and the
verdict does not depend on the order of the vectors. The walk is built greedily. At each step it
appends, in this order of preference, a vector that closes an open triple (u, v, v') with its last two
vectors, the v and v' of an open triple whose u is its last vector, or the whole of the first open
triple. ala_nand3_1 needs 248 vectors of held walk for its 144 triples. A node that floats under both u
and v keeps the charge of older vectors, which one earlier vector does not set. In the deck of
``tests/cases/nand2_shared_node.spice`` at tt_027C_1v80 (``tests/test_confirm.py``), the held Y dips to
0.962 V and to 0.802 V at two places that both follow A=0 B=0 as u.

A held output that reaches the threshold stops the cell with a message that names the vector, the
switching input, v and u, for example::

  nand2_shared_node tt_027C_1v80: Y at A=1 B=0 reaches 0.802 V, across the delay threshold 0.900 V,
  as A switches from A=0 B=0 after A=0 B=1; recognition holds it at 1

Short of the threshold, the largest excursion of a held output from its rail, towards the threshold or
away from it, is reported as a share of VDD, without a verdict, because charge sharing moves the held output of a correct
cell by more than a tenth of VDD under a 20 ps edge and 1 fF. The kit's a21oi_1 is lifted by 0.193 V
(10.7% of VDD) at tt_025C_1v80 when A1 rises at A2=0 B1=1 after the inner node between the n devices of A1
and A2 was charged from a high Y (:doc:`kitref`). ``atlimitarcs lib`` prints the excursion on the line
of the confirmation and writes it into the cell's run report (``build/cells/CORNER/CELL.json``) under
``report.held_excursion``, or null for a cell without held toggles.

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - output
     - the held output
   * - volts, share
     - the excursion in volts and as a share of VDD
   * - vector, input
     - the vector v' and the input that switched into it
   * - from, after
     - the vectors v and u

``python doc/runs/held_excursions.py --jobs 3``, run on 2026-12-20 at 23:41 UTC on an empty cache while
other simulations shared the machine, gave the excursions below. The confirmations of the six cells took
89.0 s of ngspice over the four corners, one transient a deck.

.. list-table::
   :header-rows: 1

   * - cell
     - vectors
     - tt_027C_1v80
     - ss_n40C_1v60
     - ss_027C_1v60
     - ss_125C_1v60
     - largest at
   * - ala_inv_1, ala_inv_4
     - 3
     - none held
     - none held
     - none held
     - none held
     -
   * - ala_nand3_1
     - 284
     - 14.8%
     - 15.1%
     - 14.4%
     - 13.5%
     - Y at A=1 B=1 C=0 as A rises, after A=1 B=1 C=1
   * - ala_a21oi_1
     - 233
     - 10.6%
     - 9.4%
     - 11.1%
     - 10.6%
     - Y at A1=1 A2=1 B1=0 as B1 falls, after A1=0 A2=0 B1=0
   * - ala_mux2_1
     - 205
     - 0.2%
     - 0.1%
     - 0.1%
     - 0.2%
     - X at A0=1 A1=1 S=1 as S rises, after A0=1 A1=0 S=0
   * - ala_ebufn_1
     - 12
     - none held
     - none held
     - none held
     - none held
     -
