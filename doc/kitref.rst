Kit reference library
=====================

The kit reference library holds the method against the kit's own timing tables. The kit's
sky130_fd_sc_hd__inv_1, __inv_4, __nand3_1, __a21oi_1, __mux2_1 and __ebufn_1 are extracted from their
layouts with their parasitic capacitance (``signoff extract signoff/kitref.toml``, into
``build/extracted/``), the very netlists that the sign-off simulates, and characterised by the same flow
as the own cells at the kit's corners tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ss_100C_1v60
(``make kitref``). The
library, ``build/kitref/CORNER/kitref__CORNER.lib``, is signed off by ``signoff/kitref.toml``, whose
reference check holds the median error of delays and slews against the kit's tables to 10%, pooled over
the six cells at each corner. No cell is left out to bring that median down.

Two choices of the same writer make the comparison like for like. The kit's groups for these cells carry
no ``when``, so each arc is written as the kit writes it, one unconditional group that holds the slowest
side state (``--unconditional-only``), and the state groups stay in the run report. Each table starts from
the kit's own index values for the cell (``--kit-index``, index_1 and index_2 only, read from the kit's
library), so the comparison at those points needs no interpolation. No table value of the kit is read by
the characteriser. ``atlimitarcs compare`` reads the kit's tables for the figures below only.

Parts left out
--------------

A kit cell or arc leaves the reference library for the reasons that leave an own cell or arc out, never
for its error against the kit. A refused confirmation leaves the whole cell out. A table that misses its
judging share leaves only its arc out, and the cell keeps its other arcs, with a comment in the library's
header that names the arc and its error. ``make kitref`` runs with ``--keep-going --pending
signoff/pending``, so the run goes on past such a part and then fails unless every part left out has its
row in ``signoff/pending`` (``LIBRARY:liberty:CELL/CORNER/present`` for a cell,
``arc:LIBRARY:CELL/CORNER/PIN->OUTPUT/TIMING_TYPE`` for an arc) and every row of a cell that the run built
still holds. A corner that stands on the list whole covers the parts left out at it.

The build of 2026-12-21 under Results left no cell and no arc out at any corner. The whole corner
ss_100C_1v60 stays out of the signed-off library for its median (below).

The tables of ebufn_1's Z are measured at the index less the pin capacitance (:doc:`tables`). The
extracted cell's Z capacitance is 3.2 to 3.7 fF over the four corners, above the kit's 2.26 fF, so the
kit's first two load values (2.76 and 3.41 fF) lie below what that output can see. Its index therefore
keeps the kit's load values from the pin capacitance plus 0.5 fF upwards and starts at that sum, and
``atlimitarcs compare`` leaves the kit's points below it out and counts them. signoff's arcs check places
the whole index value at Z, so its ebufn_1 items stand on ``signoff/pending`` as 'tool:' rows, and
``make kitref`` holds the cell's three-state tables to the arc bound at every kit corner with
``atlimitarcs verify --only three_state_tables --at-most 1`` in their place (0.47, 0.41, 0.61 and 0.48
at tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ss_100C_1v60 in the run of 00:15 UTC).

The held Y of a21oi_1 moves by charge sharing. The n device of A1 lies between Y and an inner node that
leads to ground through the n device of A2. While Y and A1 are high, the inner node charges through A1's
device. B1 then pulls Y low with A1 and A2 low, which leaves the inner node at 0.72 V, and when A1 rises
that charge reaches Y. The confirmation of the build under Results refused the cell at tt_025C_1v80 and
ss_100C_1v60, because its rule held Y to 10% of VDD and that edge lifted Y by 0.193 V and 0.180 V. That
verdict depended on the order of the vectors: with the side states of each input in reverse order, A2 = 1
discharged the inner node first and the same edge lifted Y by 0.101 V. The confirmation now judges a held
output against the delay threshold after every vector as the one before it (:doc:`cells`). ``python
doc/runs/held_excursions.py --limits signoff/kitref.limits.toml
tests/fixtures/sky130_fd_sc_hd__a21oi_1.extracted.spice``, run on 2026-12-20 at 23:20 UTC, confirmed the
cell at all three corners, with the largest excursion at this edge: 0.193 V (10.7% of VDD) at
tt_025C_1v80, 0.151 V (9.4%) at ss_n40C_1v60 and 0.180 V (11.2%) at ss_100C_1v60.
``tests/test_kit_findings.py`` checks the charge on the inner node and that the excursion does not
depend on the order of the arc sequence.

Under the disable definition that the tables used before the delivered charge, the last crossing of a
tenth of the held current, the cell_fall of ebufn_1's disable arc (1 to Z) at tt_025C_1v80 jumped from
45.4 ps at a 0.0231 ns slew to 26.2 ps at 0.0249 ns. The current that the stage drives into the held
output falls to about 6% of its value before the edge, and a later pulse, about 45 ps after TE_B crosses
half the supply, takes it back to about a tenth. Whether that pulse crosses a tenth depends on the slew,
so the last crossing jumped by 19 ps between 0.0231 and 0.0249 ns. Taking the first crossing instead
moved the jump, and did not remove it: at 0.0155 ns the current does not fall below a tenth before the
pulse, and the first crossing jumped by 20 ps between 0.0155 and 0.0192 ns. No bilinear table can follow
either. The charge definition that followed holds across that pair, and jumps instead between 0.100 and
0.105 ns (40.2 to 67.2 ps), where half of the charge lies at the border between the stage letting go and
the discharge of the node between its p devices. The pulled output that the tables now use
(:doc:`measurement`) moves by 0.87 ps over the first pair and 1.01 ps over the second on the 1 to Z edge.
``tests/test_kit_findings.py`` runs both definitions at these slews on the committed extraction, with the
charge definition's jump as a listed miss, and the charge on a21oi_1's inner node.

Results
-------

From a build of 2026-12-21 with the held-output rule of the confirmation, the pulled-output disable
delay and the three-state load rule (``make kitref JOBS=4`` from 23:59 UTC on 2026-12-20 on an empty cache,
then ``signoff run signoff/kitref.toml`` and ``atlimitarcs compare`` at 00:18 to 00:25 UTC). signoff's
median pools the delays and slews of every cell written at a corner, interpolating where it needs to. The
median at the kit's index points takes only the points of the kit's 7 by 7 grids, which lie on the
reference library's own index. ss_100C_1v60 has no lib in ``signoff/kitref.toml``, so its median comes from
``signoff run --only reference`` on a copy of that file that gave the corner its lib, run at 00:20 UTC on
the same build. The column before is the build of the third release with the corner tt_100C_1v80 added
(``make kitref JOBS=4`` at 23:04 UTC on 2026-12-20 from commit 3f24ae1, and the same copy of the
sign-off), in which a21oi_1 was refused at tt_025C_1v80, tt_100C_1v80 and ss_100C_1v60 and ebufn_1's
disable arc was left out at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - signoff's median, before
     - signoff's median, now
     - median at the kit's index points, now
     - furthest cell (signoff), now
   * - tt_025C_1v80
     - 8.5%
     - 6.5% (4744 entries)
     - 7.2% (2702 points)
     - mux2_1, 9.3%
   * - tt_100C_1v80
     - 7.9%
     - 5.6% (4532 entries)
     - 6.1% (2702 points)
     - inv_1, 9.2%
   * - ss_n40C_1v60
     - 9.6%
     - 9.9% (4828 entries)
     - 10.5% (2702 points)
     - inv_1, 14.9%
   * - ss_100C_1v60
     - 11.7%
     - 11.5% (6676 entries)
     - 12.3% (2702 points)
     - inv_1, 18.7%

The medians at the typical corners fell because a21oi_1 came back and ebufn_1's Z tables now place the
index less the pin capacitance. ss_100C_1v60 still misses the 10% median, so that corner is left out of
the signed-off reference library (``signoff/kitref.toml`` gives it no lib) and stands in
``signoff/pending`` with its median. ``make kitref`` builds only the corners that the sign-off judges,
so the corner that misses is built on request (``make kitref KITREF_CORNERS=ss_100C_1v60``), as it was
for the figures above. inv_1 is the furthest cell at both slow corners. Its rising edge is
slower than the kit's, and :doc:`kit_inv1` shows with runs that about half of that gap comes from the
stress parameters (sa, sb, sd) that the kit's CDL gives its devices and the extracted netlist lacks.

Per cell and corner, median and worst error at the kit's index points (``atlimitarcs compare`` at 00:22
UTC). ebufn_1 leaves out the 140 kit points at its first two loads:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - tt_100C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - inv_1
     - 8.7%, worst 170.4%
     - 8.2%, worst 109.3%
     - 15.0%, worst 67.9%
     - 19.1%, worst 179.9%
   * - inv_4
     - 2.2%, worst 79.7%
     - 2.1%, worst 27.1%
     - 11.7%, worst 76.6%
     - 11.7%, worst 152.6%
   * - nand3_1
     - 9.5%, worst 27.9%
     - 8.4%, worst 25.1%
     - 8.7%, worst 45.1%
     - 8.8%, worst 60.7%
   * - a21oi_1
     - 5.6%, worst 383.0%
     - 4.7%, worst 104.8%
     - 5.2%, worst 57.5%
     - 6.9%, worst 94.2%
   * - mux2_1
     - 10.4%, worst 142.4%
     - 9.6%, worst 142.9%
     - 10.5%, worst 90.0%
     - 11.1%, worst 117.8%
   * - ebufn_1
     - 6.0%, worst 1244.2%
     - 5.1%, worst 289.6%
     - 14.1%, worst 289.6%
     - 19.7%, worst 390.3%

Signed errors per edge
----------------------

The median of the signed error (the reference library's value less the kit's, over the kit's) of each
table over signoff's entries, from the build of 2026-12-20 14:39 UTC with the step rule fine_3_200, before
a21oi_1 came back (``models/reference.CORNER.csv`` of the sign-off):

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - inv_1
     - cell_rise, rise_transition
     - +26.4%, +20.9%
     - +20.6%, +22.8%
     - +19.5%, +5.2%
   * - inv_1
     - cell_fall, fall_transition
     - -3.5%, -0.7%
     - -13.6%, -6.1%
     - -21.2%, -6.8%
   * - inv_4
     - cell_fall, fall_transition
     - +0.0%, -1.6%
     - -16.3%, -2.3%
     - -20.2%, -6.3%
   * - nand3_1
     - cell_fall, fall_transition
     - +8.6%, +10.3%
     - -16.3%, -13.1%
     - -21.6%, -19.0%
   * - mux2_1
     - cell_fall, fall_transition
     - +2.3%, +5.8%
     - -13.4%, -13.4%
     - -15.5%, -15.1%
   * - a21oi_1
     - cell_fall, fall_transition
     - left out
     - -15.3%, -4.7%
     - left out
   * - ebufn_1
     - cell_fall, fall_transition
     - +14.2%, +25.5%
     - +5.6%, +1.7%
     - -4.7%, -6.5%

At both slow corners every falling output of the inverters, the NAND, the mux and a21oi_1 is 13 to 22%
faster than the kit's, while at tt_025C_1v80 the same edges agree within 11%. The pull-down of the
combined models' ss corner is therefore stronger than that behind the kit's slow tables. That gap, with
inv_1's slow rise, keeps ss_100C_1v60 above 10%. No definition of this project sets it, and it stays as
measured.

The binned models of the kit's ``libs.tech/ngspice`` do not reproduce the kit's tables either. The run
``python doc/runs/kit_models.py 1 tt_025C_1v80,ss_n40C_1v60,ss_100C_1v60
sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__nand3_1`` (2026-12-20, 12:07 to 12:27 UTC, under
the step rule tight_8_400 of that time) measured each cell's first arc at three points of the kit's index under both sets. At the large point
(slew index 3, load index 5) it gave, against the kit:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - combined models, cell_rise and cell_fall
     - binned models, cell_rise and cell_fall
   * - inv_1
     - tt_025C_1v80
     - +27.9%, -3.0%
     - +16.2%, -12.8%
   * - inv_1
     - ss_n40C_1v60
     - +24.1%, -12.6%
     - +38.7%, -12.0%
   * - inv_1
     - ss_100C_1v60
     - +19.7%, -19.8%
     - +29.1%, -13.7%
   * - inv_4
     - tt_025C_1v80
     - +1.2%, -3.9%
     - -7.5%, -12.9%
   * - inv_4
     - ss_100C_1v60
     - -10.1%, -18.5%
     - -3.3%, -12.1%
   * - nand3_1
     - tt_025C_1v80
     - +10.9%, +9.1%
     - +1.0%, -9.9%
   * - nand3_1
     - ss_100C_1v60
     - -2.0%, -21.7%
     - +5.1%, -9.2%

The binned set brings the slow falls nearer the kit's but moves the tt falls 10 to 13% fast and inv_1's
slow rise further off, so neither set is the one behind the kit's tables. The sign-off simulates with the
combined models, and the reference library uses them too.

Side states against the kit's single group
------------------------------------------

The reference library keeps the tables of each side state in its run report. Against the kit's one
group, the median error of each state at the kit's index points, in the build of 2026-12-20 14:39 UTC, is
given below. In the build under Results the three B1 states of a21oi_1 gave 14.1%, 4.9% and 3.3% at
tt_025C_1v80.

.. list-table::
   :header-rows: 1

   * - arc
     - state
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - a21oi_1 B1
     - !A1&!A2
     - left out
     - 15.6%
     - left out
   * - a21oi_1 B1
     - !A1&A2
     - left out
     - 8.7%
     - left out
   * - a21oi_1 B1
     - A1&!A2
     - left out
     - 5.2%
     - left out
   * - mux2_1 A0
     - !A1&!S
     - 9.6%
     - 9.3%
     - 12.0%
   * - mux2_1 A0
     - A1&!S
     - 8.5%
     - 9.3%
     - 7.8%
   * - mux2_1 A1
     - !A0&S
     - 9.6%
     - 9.7%
     - 12.4%
   * - mux2_1 A1
     - A0&S
     - 7.8%
     - 9.0%
     - 8.3%
   * - mux2_1 S
     - !A0&A1
     - 9.4%
     - 13.1%
     - 15.0%
   * - mux2_1 S
     - A0&!A1
     - 10.2%
     - 16.1%
     - 18.9%

For B1 of a21oi_1 the state A1&!A2 comes nearest the kit's group, and for A0 and A1 of the mux the state
in which the other data input is high. For S of the mux the state !A0&A1 comes nearest.
