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
``signoff/pending`` with its median. The cause is the model set (Model sets, below). ``make kitref``
builds only the corners that the sign-off judges, so the corner that misses is built on request (``make
kitref KITREF_CORNERS=ss_100C_1v60``), as it was for the figures above. inv_1 is the furthest cell at
both slow corners. Its rising edge is slower than the kit's, and :doc:`kit_inv1` shows with runs that
about half of that gap comes from the stress parameters (sa, sb, sd) that the kit's CDL gives its devices
and the extracted netlist lacks.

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
measured. The next section traces it to the model set.

Model sets
----------

Characterisation and the sign-off simulate the kit's combined models (``libs.tech/combined``). The kit
also ships a binned set, ``libs.tech/ngspice/sky130.lib.spice``, whose process sections are built the same
way: two ``.param`` lines and the ``.include`` lines of ``corners/PROCESS.spice`` (the binned BSIM4 models
of ``libs.ref/sky130_fd_pr``), the typical r+c files and the specialised cells. ``atlimitarcs compare
--models binned`` characterises the kit cells under both sets, for this comparison only. It writes no
library and nothing that the sign-off reads, and every other command refuses ``--models``.

The command places each section's ``.param`` and ``.include`` lines in the deck as the flow places the
combined ones. Read this way, one inv_1 deck of a single transient at ss_100C_1v60 (``ngspice -b`` on
2026-12-21 at 01:14 UTC) took 6.7 s under the binned models against 0.6 s under the combined ones, and
32 s and 10 s when the same sections were loaded with ``.lib``. The pool writes the combined set's
``spinit`` as every run folder's ``.spiceinit``. The ``spinit`` of ``libs.tech/ngspice`` sets the same two
options (``ngbehavior=hsa`` and ``ng_nomodcheck``) and differs only in its comment lines, so it serves the
binned set too, and the command checks that before its first run. A binned deck's title names the set and
its includes are other files, so its cache key differs from that of the combined deck at the same point,
and the key of a binned deck takes the digest of every file of the section's include tree. The runs and
their cache lie in ``build/models/``, and the command refuses a ``--folder`` that overlaps ``build/lib``,
``build/kitref``, ``build/cache``, ``build/extracted`` or ``signoff``.

What is measured is the part of the flow that the median at the kit's index points needs. For each cell
and corner the setups are sized by the build's own steps (the pin capacitance of a three-state output and
the load search), and every side state of every arc is then run at the kit's 7 by 7 index points, without
refinement, confirmation or load limits. Each point keeps the slowest side state, as the reference
library writes it, and ebufn_1 leaves out the kit loads below its pin capacitance plus 0.5 fF. The first
two load probes expect a 1 ns output transition under both sets, where the build expects 0.1 ns at the
first, because under the binned set the fall of mux2_1 at ss_n40C_1v60 takes 0.68 ns at 1 fF and outlasts
the build's window. The corners come from the command's own list (``src/atlimitarcs/model_corners.toml``),
each process, supply and temperature read from its name. ff_n40C_1v95 is on that list and is no corner of
the signed-off reference library.

The run ``atlimitarcs compare --models binned --corners
tt_025C_1v80,tt_100C_1v80,ss_n40C_1v60,ss_100C_1v60,ff_n40C_1v95 --jobs 2`` (2026-12-21, 01:32 to
02:03 UTC, commit 1c52a56, on an empty ``build/models``) took 9891 transients in 635 decks, 3343 s of
ngspice and 1845 s of wall time. Median error at the kit's index points, combined set and binned set:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - tt_100C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
     - ff_n40C_1v95
   * - a21oi_1
     - 5.6%, 5.2%
     - 4.7%, 5.7%
     - 5.2%, 8.4%
     - 6.9%, 5.3%
     - 16.4%, 10.1%
   * - ebufn_1
     - 6.0%, 13.0%
     - 5.1%, 14.3%
     - 14.1%, 7.3%
     - 19.7%, 12.1%
     - 12.4%, 13.5%
   * - inv_1
     - 8.7%, 14.2%
     - 8.2%, 12.8%
     - 15.0%, 15.8%
     - 19.1%, 16.4%
     - 22.2%, 11.8%
   * - inv_4
     - 2.2%, 9.7%
     - 2.1%, 10.7%
     - 11.7%, 4.5%
     - 11.7%, 5.9%
     - 9.4%, 11.4%
   * - mux2_1
     - 10.4%, 7.2%
     - 9.6%, 6.3%
     - 10.5%, 11.3%
     - 11.1%, 10.2%
     - 25.4%, 6.1%
   * - nand3_1
     - 9.5%, 5.6%
     - 8.4%, 5.4%
     - 8.7%, 7.9%
     - 8.8%, 6.2%
     - 23.1%, 6.0%
   * - all six
     - 7.2%, 7.4%
     - 6.1%, 7.1%
     - 10.5%, 8.9%
     - 12.3%, 7.9%
     - 19.4%, 8.3%

Every median pools 2702 points, 2697 at ff_n40C_1v95, where five kit values under 2 ps are left out. The
combined set's medians equal those of the reference library at the kit's index points under Results to
the digit given, per cell and per corner, so the command measures at those points what the library
holds. The binned set's median lies between 7.1% and 8.9% at all five corners. The combined set's grows
from 6.1 and 7.2% at the typical corners to 12.3% at ss_100C_1v60 and 19.4% at ff_n40C_1v95. At the
typical corners the two sets lie about as far from the kit, the binned set nearer for mux2_1 and nand3_1
and further for inv_1, inv_4 and ebufn_1. Away from them the binned set's error stays where it was.

The same run gives the ratio of each cell's first arc at ss_100C_1v60 to tt_025C_1v80, at four points of
the kit's ss_100C_1v60 index (slew index 1 and 4, load index 2 and 5, counted from 0). Each set's ratio
divides its own runs at the same slew and load at both corners. The kit's ratio divides its ss_100C_1v60
value at that point by its tt_025C_1v80 table interpolated there (bilinear, never extrapolated). The
bracket gives each set's ratio against the kit's.

Delay ratios:

.. list-table::
   :header-rows: 1

   * - cell, arc
     - slew (ns), load (fF)
     - cell_rise, kit
     - combined
     - binned
     - cell_fall, kit
     - combined
     - binned
   * - a21oi_1 A1->Y
     - 0.02817, 3.389
     - 1.651
     - 1.444 (-12.5%)
     - 1.714 (+3.8%)
     - 2.116
     - 1.585 (-25.1%)
     - 2.129 (+0.6%)
   * - a21oi_1 A1->Y
     - 0.02817, 59.79
     - 1.657
     - 1.450 (-12.5%)
     - 1.733 (+4.6%)
     - 2.211
     - 1.645 (-25.6%)
     - 2.241 (+1.3%)
   * - a21oi_1 A1->Y
     - 0.63, 3.389
     - 1.385
     - 1.271 (-8.2%)
     - 1.385 (-0.0%)
     - 2.294
     - 1.664 (-27.4%)
     - 2.379 (+3.7%)
   * - a21oi_1 A1->Y
     - 0.63, 59.79
     - 1.542
     - 1.379 (-10.6%)
     - 1.596 (+3.5%)
     - 1.853
     - 1.442 (-22.2%)
     - 1.823 (-1.6%)
   * - ebufn_1 A->Z
     - 0.02817, 5.67
     - 1.752
     - 1.492 (-14.8%)
     - 1.760 (+0.5%)
     - 1.968
     - 1.500 (-23.8%)
     - 1.992 (+1.2%)
   * - ebufn_1 A->Z
     - 0.02817, 62.55
     - 1.672
     - 1.457 (-12.9%)
     - 1.739 (+4.0%)
     - 2.145
     - 1.607 (-25.0%)
     - 2.177 (+1.5%)
   * - ebufn_1 A->Z
     - 0.63, 5.67
     - 1.874
     - 1.678 (-10.4%)
     - 1.965 (+4.8%)
     - 1.573
     - 1.309 (-16.8%)
     - 1.525 (-3.1%)
   * - ebufn_1 A->Z
     - 0.63, 62.55
     - 1.714
     - 1.499 (-12.6%)
     - 1.788 (+4.3%)
     - 1.872
     - 1.462 (-21.9%)
     - 1.825 (-2.5%)
   * - inv_1 A->Y
     - 0.02817, 4.679
     - 1.431
     - 1.349 (-5.7%)
     - 1.584 (+10.7%)
     - 1.693
     - 1.411 (-16.7%)
     - 1.679 (-0.8%)
   * - inv_1 A->Y
     - 0.02817, 133.9
     - 1.516
     - 1.381 (-8.9%)
     - 1.666 (+9.9%)
     - 1.848
     - 1.512 (-18.2%)
     - 1.833 (-0.9%)
   * - inv_1 A->Y
     - 0.63, 4.679
     - 1.360
     - 1.252 (-7.9%)
     - 1.326 (-2.6%)
     - 2.335
     - 1.822 (-22.0%)
     - 2.716 (+16.3%)
   * - inv_1 A->Y
     - 0.63, 133.9
     - 1.390
     - 1.315 (-5.4%)
     - 1.519 (+9.3%)
     - 1.643
     - 1.380 (-16.0%)
     - 1.627 (-1.0%)
   * - inv_4 A->Y
     - 0.02817, 6.726
     - 1.468
     - 1.318 (-10.2%)
     - 1.519 (+3.5%)
     - 1.618
     - 1.353 (-16.4%)
     - 1.609 (-0.6%)
   * - inv_4 A->Y
     - 0.02817, 331.8
     - 1.576
     - 1.378 (-12.5%)
     - 1.661 (+5.4%)
     - 1.785
     - 1.506 (-15.6%)
     - 1.824 (+2.2%)
   * - inv_4 A->Y
     - 0.63, 6.726
     - 1.347
     - 1.275 (-5.4%)
     - 1.341 (-0.5%)
     - 3.921
     - 2.539 (-35.2%)
     - 4.806 (+22.6%)
   * - inv_4 A->Y
     - 0.63, 331.8
     - 1.423
     - 1.286 (-9.6%)
     - 1.457 (+2.4%)
     - 1.595
     - 1.333 (-16.4%)
     - 1.564 (-2.0%)
   * - mux2_1 A0->X
     - 0.02817, 4.516
     - 1.891
     - 1.650 (-12.8%)
     - 1.956 (+3.4%)
     - 2.261
     - 1.721 (-23.9%)
     - 2.278 (+0.7%)
   * - mux2_1 A0->X
     - 0.02817, 122.6
     - 1.637
     - 1.424 (-13.0%)
     - 1.717 (+4.9%)
     - 2.043
     - 1.611 (-21.2%)
     - 2.054 (+0.5%)
   * - mux2_1 A0->X
     - 0.63, 4.516
     - 1.921
     - 1.648 (-14.2%)
     - 1.909 (-0.6%)
     - 1.675
     - 1.416 (-15.5%)
     - 1.681 (+0.3%)
   * - mux2_1 A0->X
     - 0.63, 122.6
     - 1.678
     - 1.447 (-13.8%)
     - 1.732 (+3.2%)
     - 1.774
     - 1.468 (-17.3%)
     - 1.769 (-0.3%)
   * - nand3_1 A->Y
     - 0.02817, 3.797
     - 1.526
     - 1.354 (-11.3%)
     - 1.594 (+4.5%)
     - 2.298
     - 1.656 (-27.9%)
     - 2.314 (+0.7%)
   * - nand3_1 A->Y
     - 0.02817, 79.46
     - 1.579
     - 1.379 (-12.7%)
     - 1.661 (+5.2%)
     - 2.416
     - 1.710 (-29.2%)
     - 2.446 (+1.2%)
   * - nand3_1 A->Y
     - 0.63, 3.797
     - 1.351
     - 1.257 (-7.0%)
     - 1.333 (-1.3%)
     - 2.270
     - 1.657 (-27.0%)
     - 2.382 (+4.9%)
   * - nand3_1 A->Y
     - 0.63, 79.46
     - 1.415
     - 1.286 (-9.2%)
     - 1.456 (+2.9%)
     - 2.106
     - 1.564 (-25.7%)
     - 2.109 (+0.2%)

Slew ratios:

.. list-table::
   :header-rows: 1

   * - cell, arc
     - slew (ns), load (fF)
     - rise_transition, kit
     - combined
     - binned
     - fall_transition, kit
     - combined
     - binned
   * - a21oi_1 A1->Y
     - 0.02817, 3.389
     - 1.664
     - 1.444 (-13.2%)
     - 1.740 (+4.6%)
     - 2.245
     - 1.672 (-25.5%)
     - 2.324 (+3.5%)
   * - a21oi_1 A1->Y
     - 0.02817, 59.79
     - 1.642
     - 1.428 (-13.1%)
     - 1.716 (+4.5%)
     - 2.236
     - 1.662 (-25.7%)
     - 2.293 (+2.5%)
   * - a21oi_1 A1->Y
     - 0.63, 3.389
     - 1.300
     - 1.208 (-7.1%)
     - 1.336 (+2.8%)
     - 1.344
     - 1.204 (-10.4%)
     - 1.324 (-1.5%)
   * - a21oi_1 A1->Y
     - 0.63, 59.79
     - 1.649
     - 1.428 (-13.4%)
     - 1.716 (+4.1%)
     - 2.013
     - 1.559 (-22.6%)
     - 2.047 (+1.7%)
   * - ebufn_1 A->Z
     - 0.02817, 5.67
     - 1.664
     - 1.382 (-16.9%)
     - 1.673 (+0.5%)
     - 2.137
     - 1.547 (-27.6%)
     - 2.094 (-2.0%)
   * - ebufn_1 A->Z
     - 0.02817, 62.55
     - 1.637
     - 1.423 (-13.1%)
     - 1.711 (+4.5%)
     - 2.242
     - 1.655 (-26.2%)
     - 2.285 (+1.9%)
   * - ebufn_1 A->Z
     - 0.63, 5.67
     - 1.649
     - 1.371 (-16.9%)
     - 1.637 (-0.7%)
     - 1.776
     - 1.335 (-24.8%)
     - 1.594 (-10.3%)
   * - ebufn_1 A->Z
     - 0.63, 62.55
     - 1.639
     - 1.423 (-13.2%)
     - 1.711 (+4.4%)
     - 2.262
     - 1.651 (-27.0%)
     - 2.277 (+0.7%)
   * - inv_1 A->Y
     - 0.02817, 4.679
     - 1.541
     - 1.387 (-10.0%)
     - 1.681 (+9.1%)
     - 1.932
     - 1.558 (-19.4%)
     - 1.905 (-1.4%)
   * - inv_1 A->Y
     - 0.02817, 133.9
     - 1.492
     - 1.367 (-8.4%)
     - 1.655 (+10.9%)
     - 1.911
     - 1.543 (-19.3%)
     - 1.906 (-0.3%)
   * - inv_1 A->Y
     - 0.63, 4.679
     - 1.254
     - 1.135 (-9.5%)
     - 1.213 (-3.2%)
     - 1.267
     - 1.162 (-8.2%)
     - 1.232 (-2.7%)
   * - inv_1 A->Y
     - 0.63, 133.9
     - 1.490
     - 1.367 (-8.3%)
     - 1.654 (+11.0%)
     - 1.825
     - 1.503 (-17.6%)
     - 1.820 (-0.2%)
   * - inv_4 A->Y
     - 0.02817, 6.726
     - 1.573
     - 1.395 (-11.3%)
     - 1.692 (+7.6%)
     - 1.625
     - 1.381 (-15.0%)
     - 1.610 (-0.9%)
   * - inv_4 A->Y
     - 0.02817, 331.8
     - 1.561
     - 1.367 (-12.4%)
     - 1.654 (+6.0%)
     - 1.830
     - 1.543 (-15.7%)
     - 1.906 (+4.1%)
   * - inv_4 A->Y
     - 0.63, 6.726
     - 1.279
     - 1.172 (-8.3%)
     - 1.262 (-1.3%)
     - 1.260
     - 1.175 (-6.8%)
     - 1.255 (-0.5%)
   * - inv_4 A->Y
     - 0.63, 331.8
     - 1.534
     - 1.367 (-10.9%)
     - 1.654 (+7.9%)
     - 1.593
     - 1.394 (-12.5%)
     - 1.619 (+1.7%)
   * - mux2_1 A0->X
     - 0.02817, 4.516
     - 1.738
     - 1.480 (-14.8%)
     - 1.798 (+3.5%)
     - 2.044
     - 1.602 (-21.7%)
     - 2.105 (+3.0%)
   * - mux2_1 A0->X
     - 0.02817, 122.6
     - 1.576
     - 1.368 (-13.2%)
     - 1.656 (+5.1%)
     - 1.906
     - 1.547 (-18.9%)
     - 1.925 (+1.0%)
   * - mux2_1 A0->X
     - 0.63, 4.516
     - 1.539
     - 1.400 (-9.0%)
     - 1.633 (+6.1%)
     - 1.953
     - 1.491 (-23.6%)
     - 1.901 (-2.7%)
   * - mux2_1 A0->X
     - 0.63, 122.6
     - 1.576
     - 1.368 (-13.2%)
     - 1.656 (+5.1%)
     - 1.898
     - 1.546 (-18.6%)
     - 1.922 (+1.3%)
   * - nand3_1 A->Y
     - 0.02817, 3.797
     - 1.618
     - 1.397 (-13.6%)
     - 1.696 (+4.8%)
     - 2.449
     - 1.736 (-29.1%)
     - 2.500 (+2.1%)
   * - nand3_1 A->Y
     - 0.02817, 79.46
     - 1.574
     - 1.368 (-13.1%)
     - 1.656 (+5.2%)
     - 2.400
     - 1.707 (-28.9%)
     - 2.455 (+2.3%)
   * - nand3_1 A->Y
     - 0.63, 3.797
     - 1.236
     - 1.131 (-8.5%)
     - 1.207 (-2.4%)
     - 1.455
     - 1.261 (-13.3%)
     - 1.437 (-1.2%)
   * - nand3_1 A->Y
     - 0.63, 79.46
     - 1.560
     - 1.368 (-12.3%)
     - 1.656 (+6.2%)
     - 2.350
     - 1.701 (-27.6%)
     - 2.414 (+2.7%)

The binned set's ratio lies within 5% of the kit's for 41 of the 48 delays (median +1.4%, -3.1 to +22.6%)
and 36 of the 48 slews (median +2.4%, -10.3 to +11.0%). The combined set's lies within 5% for none: its
delay ratios fall 5.4 to 14.8% short on rising outputs and 15.5 to 35.2% short on falling ones (median
-15.2% over all 48), and its slew ratios 6.8 to 29.1% short (median -13.4%). The binned set's largest
misses are inv_1's rising edge (about +10% at three of its points) and the cell_fall of both inverters at
the 0.63 ns slew and the small load (+16.3% and +22.6%), where the delay is a small part of the input ramp.

The kit's ss_100C_1v60 tables therefore scale from its typical ones as the binned set does, and the
combined set's ss corner slows down less, most of all on falling outputs. The medians at ff_n40C_1v95
point the same way. This is the gap of 13 to 22% on
the slow falls in the signed errors above, and it keeps ss_100C_1v60 above the 10% median (11.5% in
signoff's check, 12.3% at the kit's index points) and ff_n40C_1v95 at 19.4%. An earlier run (``python
doc/runs/kit_models.py 1 tt_025C_1v80,ss_n40C_1v60,ss_100C_1v60
sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__nand3_1``, 2026-12-20, 12:07 to 12:27 UTC)
judged the sets by the absolute error of three cells at one point and, with the binned set's tt falls 10
to 13% fast there, concluded that neither set lay behind the kit's tables. Over the whole index of six
cells the binned set's error at tt_025C_1v80 is about that of the combined set (7.4% against 7.2%), and it
stays nearly the same at every corner, so that conclusion does not hold for the kit's corners. Neither
set reproduces the typical tables exactly.

The reference library stays on the combined set, because the sign-off simulates it. The kit median is an
accuracy gate. A corner whose median misses has no lib in ``signoff/kitref.toml``, which is the signed-off
library, and stands in ``signoff/pending`` with its median and cause, and no corner is given
``unlike_kit``. ``make kitref`` still builds ss_100C_1v60 into ``build/kitref/``, because its median is
measured on that build and ``make map`` maps the adder onto it, and the sign-off reads no file of it. A
library characterised with the binned set is never written.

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
