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
ngspice at every corner before it is measured.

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
``sdf_cond``. Each state of a three-state arc fills the tables of one output edge only (Z to 1 or 1 to
Z with A high, Z to 0 or 0 to Z with A low), so its single group holds exactly what each state
measured and no state groups are written. With the states counted, a corner has 21 tables: one each
for the inverters, three for ala_nand3_1, five for ala_a21oi_1, six for ala_mux2_1 and five for
ala_ebufn_1.

The Verilog models carry ``specify`` delays at tt_027C_1v80 with a 0.1 ns input slew into 5 fF, the
slowest state of each combinational arc, rounded to 1 ps. ``tests/test_specify.py`` simulates each of
them again. The TE_B arcs of ala_ebufn_1 are not in its ``specify`` block.
