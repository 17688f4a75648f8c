Kit inv_1 against its extracted netlist
=======================================

The kit reference library characterises the kit's own cells from the netlists that ``signoff extract``
writes from the kit's layouts. At tt_025C_1v80 a probe found the rising output of
sky130_fd_sc_hd__inv_1 about a quarter slower than the kit's own tables, while inv_4 agreed within a few
percent. This section records the runs that looked for the cause.

What was compared
-----------------

Each figure is one point of the project's own measurement (``tables.setups``, ``tables.job``,
``tables.assign``) at tt_025C_1v80 of ``signoff/kitref.limits.toml``: process tt, 1.8 V, 25 C. The
points lie on the kit's own index of each cell, so the kit's value at the same point is read from its
table without interpolation. The kit's values were read for this comparison only; none of them enters a
library or a cache. The expected transition that sizes each point's window and time step is a rough
straight line of the load, not the load search of the flow.

.. list-table::
   :header-rows: 1

   * - point
     - slew (ns)
     - load (pF)
   * - middle
     - 0.1225
     - 0.00952 (inv_1)
   * - large
     - 0.1225
     - 0.0679 (inv_1), 0.1746 (inv_4)
   * - sharp
     - 0.01
     - 0.0679 (inv_1)

.. list-table::
   :header-rows: 1

   * - variant
     - netlist
   * - inv_1 extracted
     - ``tests/fixtures/sky130_fd_sc_hd__inv_1.extracted.spice``: Magic's devices with w, l, ad, as,
       pd, ps and 15 capacitors, as the sign-off simulates them
   * - inv_1 extracted, CDL sa sb sd
     - the same with sa = sb = 0.265 um and sd = 0.28 um on each device, from the kit's CDL
   * - inv_1 kit SPICE
     - the kit's ``sky130_fd_sc_hd.spice``: w and l only, no capacitors
   * - inv_1 CDL sa sb sd, p 1.12 um
     - the CDL variant with the p device widened from 1 to 1.12 um, a width that no kit netlist gives
   * - inv_4 extracted
     - ``tests/fixtures/sky130_fd_sc_hd__inv_4.extracted.spice``
   * - inv_4 extracted, CDL sa sb sd
     - the same with the CDL's 0.265, 0.265 and 0.28 um on all eight devices
   * - inv_4 extracted, layout sa sb
     - the same with each finger's own distances in the kit's layout: 0.26 and 1.52 um for the outer
       fingers, 0.68 and 1.10 um for the inner ones, sd 0.27 um

The variants other than the two extractions and the kit's SPICE netlist are in ``tests/cases/kit_inv1/``.

Results
-------

Each entry is the project's value over the kit's, in ns, and the difference in percent.

.. list-table::
   :header-rows: 1

   * - variant
     - point
     - cell_rise
     - rise_transition
     - cell_fall
     - fall_transition
   * - inv_1 extracted
     - middle
     - 0.1440 / 0.1211, +18.9
     - 0.1160 / 0.0917, +26.6
     - 0.0841 / 0.0873, -3.6
     - 0.0595 / 0.0599, -0.5
   * - inv_1 extracted
     - large
     - 0.5759 / 0.4503, +27.9
     - 0.7278 / 0.5607, +29.8
     - 0.2738 / 0.2824, -3.0
     - 0.2930 / 0.3048, -3.9
   * - inv_1 extracted
     - sharp
     - 0.5246 / 0.4017, +30.6
     - 0.7279 / 0.5586, +30.3
     - 0.2310 / 0.2396, -3.6
     - 0.2930 / 0.3073, -4.7
   * - inv_1 extracted, CDL sa sb sd
     - middle
     - 0.1296 / 0.1211, +7.0
     - 0.1033 / 0.0917, +12.6
     - 0.0892 / 0.0873, +2.2
     - 0.0605 / 0.0599, +1.1
   * - inv_1 extracted, CDL sa sb sd
     - large
     - 0.5024 / 0.4503, +11.6
     - 0.6349 / 0.5607, +13.2
     - 0.2900 / 0.2824, +2.7
     - 0.3111 / 0.3048, +2.1
   * - inv_1 kit SPICE
     - middle
     - 0.1370 / 0.1211, +13.1
     - 0.1077 / 0.0917, +17.5
     - 0.0804 / 0.0873, -7.8
     - 0.0571 / 0.0599, -4.5
   * - inv_1 kit SPICE
     - large
     - 0.5691 / 0.4503, +26.4
     - 0.7193 / 0.5607, +28.3
     - 0.2707 / 0.2824, -4.1
     - 0.2895 / 0.3048, -5.0
   * - inv_1 CDL sa sb sd, p 1.12 um
     - middle
     - 0.1215 / 0.1211, +0.3
     - 0.0931 / 0.0917, +1.6
     - 0.0894 / 0.0873, +2.5
     - 0.0605 / 0.0599, +1.0
   * - inv_1 CDL sa sb sd, p 1.12 um
     - large
     - 0.4518 / 0.4503, +0.3
     - 0.5628 / 0.5607, +0.4
     - 0.2904 / 0.2824, +2.9
     - 0.3112 / 0.3048, +2.1
   * - inv_4 extracted
     - large
     - 0.3946 / 0.3898, +1.2
     - 0.4690 / 0.4668, +0.5
     - 0.1947 / 0.2026, -3.9
     - 0.1889 / 0.2063, -8.4
   * - inv_4 extracted, CDL sa sb sd
     - large
     - 0.3457 / 0.3898, -11.3
     - 0.4092 / 0.4668, -12.3
     - 0.2060 / 0.2026, +1.7
     - 0.2006 / 0.2063, -2.8
   * - inv_4 extracted, layout sa sb
     - large
     - 0.3793 / 0.3898, -2.7
     - 0.4505 / 0.4668, -3.5
     - 0.1989 / 0.2026, -1.9
     - 0.1931 / 0.2063, -6.4

Input capacitance of pin A, measured as the library measures it, against the kit's ``capacitance``:

.. list-table::
   :header-rows: 1

   * - variant
     - project (pF)
     - kit (pF)
     - difference (%)
   * - inv_1 extracted, CDL sa sb sd
     - 0.002451
     - 0.002302
     - +6.5
   * - inv_1 CDL sa sb sd, p 1.12 um
     - 0.002583
     - 0.002302
     - +12.2
   * - inv_4 extracted, layout sa sb
     - 0.009629
     - 0.009004
     - +6.9

Cause
-----

The gap lies in the pull-up alone. Every falling edge agrees within 9%, and inv_4 agrees on both edges.
The kit's own tables show the same thing without any simulation: over the two largest loads at the
0.01 ns slew, the rise transition of inv_4 grows with load as a pull-up 1.31 times weaker per device
than that of inv_1, and the fall as one 1.05 times weaker, although both cells are built from the same
1 um and 0.65 um devices.

About half of inv_1's rise gap is the stress effect of the diffusion length. The kit's
pfet_01v8_hvt model takes a lower threshold and a higher mobility and saturation velocity from short
diffusions on both sides of the gate (ku0, kvth0, kvsat against saref and sbref), and the pull-up of
inv_1 has 0.26 um of diffusion on each side in the kit's layout. The extraction writes no sa or sb, and
with none given the model leaves the effect out. With the CDL's figures the rise gap of inv_1 falls from
28% and 30% to 12% and 13% at the large load (delay and transition), and from 19% and 27% to 7% and 13%
at the middle load; the fall moves by 2 to 6 points. In inv_4 only the outer fingers have a short end
diffusion, so the layout's own distances move its rise by 4 points, where the CDL's uniform 0.265 um
makes inv_4 12% fast. ngspice takes sa, sb and sd in the unit of w and l under the models'
``.option scale=1.0u``: in a separate operating-point run on 2026-12-20 the magnitude of the p device's
threshold fell from 0.844 V to 0.756 V with sa = sb = 0.265.

The rest, 7 to 13% on inv_1's rise, is not explained by these runs.

Leads ruled out:

* The input waveform. The gap is the same at the 0.01 ns slew as at 0.1225 ns, where the input edge
  has ended long before the output crosses 20%. The kit's header also declares ``driver_model : "ramp"``
  with the same 20% and 80% slew thresholds and a derate of 1.0.
* The extracted capacitors and diffusion sizes. The kit's SPICE netlist, which has neither, keeps the
  gap at the large load (+28.3% against +29.8% in rise_transition); they account for 6 to 9 points
  only at the middle load.
* The measurement. The same measurement gives inv_4 and every falling edge within 9%.
* A wider pull-up in the kit's cell. A 1.12 um p device would close the rest, but the kit's, the CDL's
  and the layout's inv_1 all have 1 um, and the kit's input capacitance of inv_1 is 0.256 of inv_4's:
  the project's capacitance lies 6.5% and 6.9% above the kit's for the two cells with 1 um, and would lie
  12.2% above it for inv_1 with 1.12 um.

Leads that remain, none of which these runs can test:

* The models and simulator behind the kit's tables. The Liberty does not name the model release. A
  change that moves every device alike would move inv_4 with inv_1, so it would have to act through the
  layout, for instance stronger stress coefficients than those of this kit's models.
* Wiring resistance in the kit's characterisation netlists. The sign-off extracts capacitance only.
  Resistance would slow the larger cells in the kit's tables, which fits inv_4's -3.5% with the layout
  distances, but it cannot make inv_1 faster.

What it means for the reference library
---------------------------------------

The reference library characterises the netlist that the sign-off simulates, the extracted one, and
stays so. Its definitions are not changed to come nearer the kit, and no sa, sb or sd is added to the
extracted netlists by hand. The rise of inv_1 in the reference library is therefore expected to lie
up to about 30% above the kit's tables at tt (19 to 31% at the points above), about half of it from the
stress effect that the extraction leaves out. The reader now accepts sa, sb and sd on a device line and the decks pass them to
ngspice unchanged, so should the extraction write them, the library follows without further change.

The run
-------

The figures come from ``tests/test_kit_inv1.py``, run on 2026-12-20 with ngspice-45, which asserts each
difference of the results table within 3 points and the findings above with their own bounds.
