Tables
======

Index
-----

Delay and transition tables are indexed by input slew (index_1) and output load (index_2). The first
index has eight points on each axis. The slews run from 0.01 ns to the kit header's
``default_max_transition`` (1.5 ns) and the loads from 0.5 fF to the load at which the slower output
edge reaches that transition with a 0.01 ns input slew. Six points are spaced geometrically and the
last two slew intervals and the first two load intervals are halved, because bilinear interpolation
misses most at large slews and small loads. One index serves every edge and side state of an arc.

An output that carries a capacitance of its own (the three-state Z of ala_ebufn_1, 4.13 fF at
tt_027C_1v80) is indexed by the whole capacitance of its net. OpenSTA sums every pin on a net, the
driving pin included, while the cell's transistors already hold the charge of their own output, so each
point places the index value less the pin capacitance as its load capacitor. Such an index starts at the
pin capacitance plus 0.5 fF and is geometric in the load outside the pin, and max_capacitance, the load
search, the driver fit, the RMS current and ``atlimitarcs verify`` count loads the same way. The kit's
ebufn_1 follows the same rule: its index_2 starts at 2.76 fF over a Z capacitance of 2.26 fF. The pin
capacitance is measured before the load search, with the driver off and a 0.1 ns ramp at the output.

Probes
------

An arc's table is refined on probe points between the grid points, where the measured value is
compared with the bilinear lookup that OpenSTA makes. The grid lines of each axis are split into probed
lines (every other line from the first, and the last) and the lines between them. The probes are the
midpoint of every slew interval on each probed load line and the midpoint of every load interval on
each probed slew line. For an index of n slews and m loads with p probed slew lines and q probed load
lines, a round simulates n m grid points and (n - 1) q + p (m - 1) probes, less those already simulated
in an earlier round.

.. list-table::
   :header-rows: 1

   * - index
     - grid points
     - probes
     - transients of one state
     - full midpoint grid, for comparison
   * - 8 x 8 (first round)
     - 64
     - 70
     - 134
     - 225
   * - 12 x 12
     - 144
     - 154
     - 298
     - 529
   * - 16 x 16
     - 256
     - 270
     - 526
     - 961

The same probes decide the refinement and judge the final table, so no point is simulated twice.
Both output edges come from one transient, and every state of an arc is simulated at every point of
the arc's index.

Why no unprobed interval can hide a miss
----------------------------------------

Within one cell of the index, of sides h (slew) and k (load), the bilinear lookup is exact for the
terms 1, x, y and xy of a Taylor expansion. Its error at (x, y) is therefore, to second order,

    e(x, y) = x (h - x) f_ss / 2 + y (k - y) f_cc / 2

with the curvatures f_ss and f_cc of the table along slew and load. Both factors are largest at the
midpoints, so no point of the cell errs by more than the error at the midpoint of a slew edge plus the
error at the midpoint of a load edge. Opposite curvatures can cancel at the cell's centre while its
edges still miss, and the sum still catches them. A cell whose own edge lies on a line between two
probed lines takes the larger error of the probed lines on either side, which holds where the curvature
changes monotonically over two intervals of the index.

Each cell of the index is judged by that sum, as a share of the arc bound (5% of the value or 2 ps,
whichever is larger), in every table and state of the arc. Refinement inserts the midpoint of every
interval whose probe misses half the judging share, for at most four rounds and 25 points per axis, so a
table that converges meets the judging share everywhere. The judging share is the full bound less the
step rule's measured worst error, at most 0.9 of it (see :doc:`time_step`), because that error falls
alike on grid points and probes. A table whose worst cell misses it leaves its cell out of the library,
and the run names the table, the point and the measured share.

``tests/test_tables.py`` holds the planted cases: a table of equal curvature in both axes whose probes
each sit at 0.6 of the bound while the cell centre, which no probe reaches, sits at 1.2, which the judge
must catch, the same table at 0.4, which must pass, and a table whose opposite curvatures cancel at the
centre, which must still be caught.

``atlimitarcs centres`` simulates every cell centre of built tables, the points that no probe reaches,
and compares each with the bilinear lookup. On 2026-12-19, on the tables of ala_inv_1, ala_inv_4 and
ala_nand3_1 at tt_027C_1v80 and ss_125C_1v60 (step rule fixed, before the step study), the worst centre
of each table lay at 0.45 to 0.57 of the bound, and in every table under the judge's estimate of 0.52
to 0.60.
