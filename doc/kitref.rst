Kit reference library
=====================

The kit reference library holds the method against the kit's own timing tables. The kit's
sky130_fd_sc_hd__inv_1, __inv_4, __nand3_1, __a21oi_1, __mux2_1 and __ebufn_1 are extracted from their
layouts with their parasitic capacitance (``signoff extract signoff/kitref.toml``, into
``build/extracted/``), the very netlists that the sign-off simulates, and characterised by the same flow
as the own cells at the kit's corners tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 (``make kitref``). The
library, ``build/kitref/CORNER/kitref__CORNER.lib``, is signed off by ``signoff/kitref.toml``, whose
reference check holds the median error of delays and slews against the kit's tables to 10%, pooled over
the six cells at each corner. No cell is left out to bring that median down.

Two choices of the same writer make the comparison like for like. The kit's groups for these cells carry
no ``when``, so each arc is written as the kit writes it, one unconditional group that holds the slowest
side state (``--unconditional-only``), and the state groups stay in the run report. Each table starts from
the kit's own index values for the cell (``--kit-index``, index_1 and index_2 only, read from the kit's
library), so the comparison at those points needs no interpolation. No table value of the kit is read by
the characteriser. ``atlimitarcs compare`` reads the kit's tables for the figures below only.

Cells left out
--------------

A kit cell leaves the reference library for the reasons that leave an own cell out, never for its
error against the kit. ``make kitref`` runs with ``--keep-going``, so such a cell is written as left out
with its reason and the run goes on, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - reason
   * - sky130_fd_sc_hd__a21oi_1
     - tt_025C_1v80, ss_100C_1v60
     - its confirmation sees Y leave its rail by 0.193 V and 0.180 V (past 10% of VDD) at A1=1 A2=0 B1=1
       while A1 switches with a 20 ps edge
   * - sky130_fd_sc_hd__ebufn_1
     - all three
     - the cell_fall table of its TE_B disable arc misses the judging share by 3.9 to 8.0 times the bound
       at slews near 0.025 ns after four rounds of refinement

At tt_025C_1v80 the cell_fall of ebufn_1's disable arc (1 to Z) jumps from 45.4 ps at a 0.0231 ns slew to
26.1 ps at 0.0249 ns. A run of both points that also measured the first and second crossings showed why:
at 0.0231 ns the current that the stage drives into the held output falls below a tenth of its value at
26.8 ps, rises above it again and falls for good at 45.4 ps, while at 0.0249 ns it crosses once, at
26.2 ps. The disable delay takes the last crossing, so it moves by 19 ps over that small step of slew,
which no bilinear table can follow. The project's own ebufn_1 has no such second crossing in its tables.

Results
-------

From a build of 2026-12-20 (``make kitref`` at 01:49 UTC, then ``signoff run signoff/kitref.toml`` and
``atlimitarcs compare``). signoff's median pools the delays and slews of every cell written at a corner,
interpolating where it needs to. The median at the kit's index points takes only the points of the
kit's 7 by 7 grids, which lie on the reference library's own index.

.. list-table::
   :header-rows: 1

   * - corner
     - cells written
     - signoff's median
     - median at the kit's index points
     - furthest cell (signoff)
   * - tt_025C_1v80
     - inv_1, inv_4, mux2_1, nand3_1
     - 7.5% (3196 entries)
     - 8.7% (1764 points)
     - mux2_1, 9.3%
   * - ss_n40C_1v60
     - a21oi_1, inv_1, inv_4, mux2_1, nand3_1
     - 9.7% (4420 entries)
     - 10.2% (2352 points)
     - inv_1, 14.9%
   * - ss_100C_1v60
     - inv_1, inv_4, mux2_1, nand3_1
     - 11.9% (4484 entries)
     - 12.1% (1764 points)
     - inv_1, 18.7%

ss_100C_1v60 misses the 10% median, so that corner is left out of the signed-off reference library
(``signoff/kitref.toml`` gives it no lib) and stands in ``signoff/pending`` with its median. inv_1 is the
furthest cell at both slow corners. Its rising edge is slower than the kit's, and :doc:`kit_inv1` shows
with runs that about half of that gap comes from the stress parameters (sa, sb, sd) that the kit's CDL
gives its devices and the extracted netlist lacks.

Per cell and corner, median and worst error at the kit's index points:

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_n40C_1v60
     - ss_100C_1v60
   * - inv_1
     - 8.7%, worst 170.5%
     - 15.0%, worst 67.9%
     - 19.1%, worst 179.9%
   * - inv_4
     - 2.2%, worst 80.7%
     - 11.6%, worst 76.6%
     - 11.7%, worst 152.7%
   * - nand3_1
     - 9.6%, worst 28.0%
     - 8.6%, worst 45.1%
     - 8.7%, worst 60.7%
   * - a21oi_1
     - left out
     - 5.1%, worst 57.5%
     - left out
   * - mux2_1
     - 10.4%, worst 142.4%
     - 10.5%, worst 90.2%
     - 11.1%, worst 118.0%

Side states against the kit's single group
------------------------------------------

The reference library keeps the tables of each side state in its run report. Against the kit's one
group, the median error of each state at the kit's index points is:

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
