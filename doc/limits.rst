Driver model and load limits
============================

Each output gets a driver model and a safe max_capacitance at every corner. The model is equation (3)
of "Design of n-Tier Multilevel Interconnect Architectures by Using Carbon Nanotube Interconnects"
(Section II) with a lumped load C_L and no wire, tau = 0.69 Rout (Cout + C_L). The time budget is that
paper's equation (2) with eta = 0.9 of the clock period T.

Fit
---

Equation (3) describes a driver switched by a step, so the delays are measured at the first slew of the
index (0.01 ns) and at six loads spread geometrically from max_capacitance / 20 to max_capacitance.
Every combinational arc and side state of the output is fitted, rise and fall apart. Rout is the
least-squares slope over 0.69 and Cout the intercept over the slope. A negative Rout or Cout stops the
cell. The first round fits up to the load at which the slower output edge reaches the kit header's
``default_max_transition``. Fit and limits are then repeated on the new max_capacitance until it moves
by less than 1%, four rounds at most, and a limit that still moves after four rounds stops the cell.
Three-state arcs take the model of their output's combinational arc.

Limits
------

.. list-table::
   :header-rows: 1

   * - limit
     - rule
   * - time
     - C_time = 0.9 T / (0.69 Rout) - Cout, in each state with the larger of the rise and fall Rout, and
       the least over the states
   * - current
     - the load at which the RMS output current of the state with the largest current equals J w

The RMS output current is measured through a 0 V source between the output pin and its load. The input
makes one edge each period, so the output rises in one period and falls in the next, and the RMS over a
pair of periods is taken once two successive pairs agree within 0.1%, at most ten pairs. The current
limit scans the first index loads below C_time and C_time itself, then bisects inside the first interval
that reaches J w, twelve steps at most. Where the current at C_time stays below J w, time binds and no
bisection runs. max_capacitance is the smaller of the two limits. Each corner's slew index, and its
``max_transition``, run up to the largest output transition at max_capacitance over the corner's cells,
or to 1.5 ns where that is larger.

The budget is the tool's input: ``--period`` (default 0.8 ns), ``--current-density`` (default
1 mA/um) and ``--wire-width`` (default 0.3 um), so J w = 0.3 mA. With a 0.8 ns clock the time limit
leaves an output transition near 1 ns, inside the range of the time-step study.

Checks
------

The sign-off bench ``atlimitarcs verify`` takes the written Rout, Cout and max_capacitance of every
output and simulates them again at every corner, with a cache of its own beside the built results
(``build/verify-cache``), apart from the build's.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - bound
   * - fit_unseen
     - worst error of equation (3) against direct runs at loads the fit never saw (the geometric
       midpoints of the fit loads and 5% below max_capacitance), over the arc bound
     - 1
   * - playback
     - worst error of the driver model in ngspice (a 0.01 ns ramp behind Rout, Cout at its output)
       against the cell's own delay at the fit loads, over the arc bound
     - 1
   * - limits_confirmed
     - worst excess of a direct run at max_capacitance over the binding limit, in percent: the delay of
       every state and edge over 0.9 T, or the RMS current over J w
     - 1
   * - wire_unseen
     - worst error of equation (3) with the wire-mode fit against the cell's transistors driving a line, at
       the longest wire and at two lengths that the fit never used, over the arc bound (Longest wire, below)
     - 1

``tests/test_driver.py`` compares Rout and Cout of ala_inv_1 with two directly measured delays and with an
ideal RC, ``tests/test_output_limits.py`` holds C_time against its closed form and direct runs just
below and above the time limit, and ``tests/test_limits.py`` holds the RMS current against the hand value
VDD sqrt(C (1/Rout_rise + 1/Rout_fall) / (4 T)) of an RC.

Results
-------

From ``atlimitarcs limits --jobs 6 --temp 150``, run on 2026-12-20 from 14:31 to 14:33 UTC with the step
rule fine_3_200, on the cache of the ``make lib`` build made just before it with the same rule (3,629
points taken from that cache and 888 transients simulated). Rout and Cout are those of the state and edge that set the time limit. The
transition is the largest over the states and edges at max_capacitance with a 0.01 ns input, and the
delay the slowest there with an input at the top of the slew index (1.5 ns at every corner).

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - Rout (kohm)
     - Cout (fF)
     - C_time (fF)
     - C_rms (fF)
     - max_capacitance (fF)
     - binds
     - transition (ns)
     - delay (ns)
   * - ala_a21oi_1
     - tt_027C_1v80
     - 10.822
     - 9.29
     - 87.13
     - time binds
     - 87.13
     - time
     - 0.9361
     - 1.3487
   * - ala_ebufn_1
     - tt_027C_1v80
     - 10.822
     - 7.47
     - 88.96
     - time binds
     - 88.96
     - time
     - 0.9307
     - 0.8005
   * - ala_inv_1
     - tt_027C_1v80
     - 10.665
     - 2.72
     - 95.12
     - time binds
     - 95.12
     - time
     - 1.0075
     - 1.4156
   * - ala_inv_4
     - tt_027C_1v80
     - 2.725
     - 8.63
     - 374.26
     - 61.67
     - 61.67
     - current
     - 0.1701
     - 0.6623
   * - ala_mux2_1
     - tt_027C_1v80
     - 10.685
     - 13.55
     - 84.10
     - time binds
     - 84.10
     - time
     - 0.8930
     - 1.0757
   * - ala_nand3_1
     - tt_027C_1v80
     - 11.037
     - 5.62
     - 88.92
     - time binds
     - 88.92
     - time
     - 0.9730
     - 1.4013
   * - ala_a21oi_1
     - ss_n40C_1v60
     - 21.639
     - 8.35
     - 39.87
     - time binds
     - 39.87
     - time
     - 0.8505
     - 1.5566
   * - ala_ebufn_1
     - ss_n40C_1v60
     - 21.637
     - 5.92
     - 42.31
     - time binds
     - 42.31
     - time
     - 0.8554
     - 1.1097
   * - ala_inv_1
     - ss_n40C_1v60
     - 20.321
     - 2.44
     - 48.91
     - time binds
     - 48.91
     - time
     - 0.9524
     - 1.6194
   * - ala_inv_4
     - ss_n40C_1v60
     - 4.924
     - 8.28
     - 203.63
     - 128.60
     - 128.60
     - current
     - 0.6061
     - 1.3578
   * - ala_mux2_1
     - ss_n40C_1v60
     - 20.452
     - 13.26
     - 37.76
     - time binds
     - 37.76
     - time
     - 0.7419
     - 1.5062
   * - ala_nand3_1
     - ss_n40C_1v60
     - 20.468
     - 6.23
     - 44.75
     - time binds
     - 44.75
     - time
     - 0.9240
     - 1.6200
   * - ala_a21oi_1
     - ss_027C_1v60
     - 18.044
     - 8.88
     - 48.94
     - time binds
     - 48.94
     - time
     - 0.8718
     - 1.4552
   * - ala_ebufn_1
     - ss_027C_1v60
     - 18.030
     - 6.82
     - 51.05
     - time binds
     - 51.05
     - time
     - 0.8687
     - 1.0197
   * - ala_inv_1
     - ss_027C_1v60
     - 17.193
     - 2.57
     - 58.13
     - time binds
     - 58.13
     - time
     - 0.9666
     - 1.5453
   * - ala_inv_4
     - ss_027C_1v60
     - 4.196
     - 8.68
     - 240.00
     - 116.69
     - 116.69
     - current
     - 0.4763
     - 1.1786
   * - ala_mux2_1
     - ss_027C_1v60
     - 17.254
     - 14.44
     - 46.03
     - time binds
     - 46.03
     - time
     - 0.7713
     - 1.3492
   * - ala_nand3_1
     - ss_027C_1v60
     - 17.309
     - 6.43
     - 53.85
     - time binds
     - 53.85
     - time
     - 0.9430
     - 1.5462
   * - ala_a21oi_1
     - ss_125C_1v60
     - 14.674
     - 9.55
     - 61.56
     - time binds
     - 61.56
     - time
     - 0.9110
     - 1.3392
   * - ala_ebufn_1
     - ss_125C_1v60
     - 14.657
     - 8.15
     - 63.04
     - time binds
     - 63.04
     - time
     - 0.8978
     - 0.9385
   * - ala_inv_1
     - ss_125C_1v60
     - 14.139
     - 2.72
     - 71.08
     - time binds
     - 71.08
     - time
     - 0.9988
     - 1.4416
   * - ala_inv_4
     - ss_125C_1v60
     - 3.481
     - 9.13
     - 290.63
     - 117.23
     - 117.23
     - current
     - 0.4090
     - 0.9785
   * - ala_mux2_1
     - ss_125C_1v60
     - 14.211
     - 17.13
     - 56.30
     - time binds
     - 56.30
     - time
     - 0.7964
     - 1.1186
   * - ala_nand3_1
     - ss_125C_1v60
     - 19.563
     - 5.68
     - 47.66
     - time binds
     - 47.66
     - time
     - 0.9129
     - 1.2565

Above 125 C
-----------

``atlimitarcs limits --temp 150`` simulates ss at 1.60 V and 150 C as it does any corner, and extends the
trend of Rout and Cout of every state and edge over the three ss corners (a quadratic through -40, 27
and 125 C) to 150 C. Every line and file that it writes for that temperature is marked "extrapolated
beyond 125 C", and nothing of it joins a library. In the run above, the simulated C_time at 150 C and the one from the trend differ by 0.0%
(ala_nand3_1) to 1.1% (ala_a21oi_1, ala_ebufn_1, ala_mux2_1). ala_inv_4 stays current-bound at 117.6 fF.

.. list-table::
   :header-rows: 1

   * - cell
     - Rout simulated (kohm)
     - Rout from the trend (kohm)
     - C_time simulated (fF)
     - C_time from the trend (fF)
     - difference
   * - ala_a21oi_1
     - 14.035
     - 14.173
     - 64.65
     - 63.93
     - -1.1%
   * - ala_ebufn_1
     - 14.023
     - 14.159
     - 65.93
     - 65.21
     - -1.1%
   * - ala_inv_1
     - 13.563
     - 13.649
     - 74.20
     - 73.69
     - -0.7%
   * - ala_inv_4
     - 3.340
     - 3.365
     - 303.17
     - 300.86
     - -0.8%
   * - ala_mux2_1
     - 13.627
     - 13.743
     - 58.76
     - 58.10
     - -1.1%
   * - ala_nand3_1
     - 20.223
     - 20.213
     - 45.93
     - 45.92
     - -0.0%

Longest wire
------------

With ``--wire LAYER:MATERIAL`` (on ``atlimitarcs limits`` and ``atlimitarcs verify``, never on
``atlimitarcs lib``), the time limit is also given as a length: the longest wire of the layer that meets
0.9 T into a fanout load C_L at its far end. The delay is the whole of equation (3) of the n-tier document
with one driver (s = 1) and the fanout load in the place of C_I s::

    tau = 0.69 (Rout Cout + (Rout + (R_Q + R_C)/2) c l + (Rout + R_Q + R_C + r l) C_L) + 0.38 r c l^2

At zero length it is the lumped form. The delay grows with length, so the longest wire is found by
bisection, and it is the least over the states and edges of the output. C_L is four times the largest
input capacitance of the output's own cell unless ``--fanout-load`` gives it. Several lines can be named
at once (``--wire met1:metal,met1:swcnt``), and they share their decks.

Lines
~~~~~

.. list-table::
   :header-rows: 1

   * - material
     - r
     - c
     - R_Q + R_C
   * - ``metal``
     - RPERSQ / WIDTH of the layer in the kit's technology LEF, times 1 + tc1 (T - tref) + tc2 (T - tref)^2
       of the layer's resistor model
     - CPERSQDIST WIDTH + 2 EDGECAPACITANCE, as the SPEF writer takes it
     - 0
   * - ``swcnt``
     - R_Q / lambda for a line longer than the mean free path lambda, 0 up to it (equation (5))
     - c_q in series with the metal's c as c_e (equations (6) and (7))
     - 12.9 kohm / (2 N) + 10 kohm / N for N metallic tubes (equation (4) and the text after (7))

The resistor model of li1 is ``sky130_fd_pr__res_generic_l1`` and that of metN
``sky130_fd_pr__res_generic_mN``. Their tc1, tc2 and tref (30 C) are read at run time from the files of
the corner's section of ``libs.tech/combined/sky130.lib.spice``. The LEF gives no temperature for its
RPERSQ, so it is taken as the value at tref. met1 thus has 1.3048 times the LEF's r at 125 C and 0.7790
times it at -40 C, li1 1.0541 and 0.9559 times.

The bundle has the width of the layer and the LEF's THICKNESS. Its tubes are counted by equations (9) to
(12) of "Analysis of Single Wall Carbon Nanotube Interconnects & Comparison with Copper Interconnects at
Different Technology Nodes" (Section 3.4) for a densely packed bundle, whose inter-tube distance equals
the tube diameter. The counts along each axis are whole tubes, so equations (9) and (10) are rounded
down, and a layer that holds no tube at the given diameter is refused. The metallic tubes are the
metallic share of the count. Each carries two conducting channels, with which equation (4) gives the
83.8 ohm of R_Q beside the 130 ohm of R_C (77 tubes) in the example of the n-tier document's Section III,
and c_q is 193.7 pF/m a channel and tube. The mean free path
is the input at 300 K, scaled by the low-bias path of equations (11) to (15) of the n-tier document at the
corner's temperature over the same at 300 K. At a low bias the field term of equation (16) grows without
bound and drops out. At a 1 nm diameter that path is 1.276 um at 300 K, the 1.27 um of Table II, and
23.7% longer at 250 K, where Section VI gives 23%. At the corners it is 1.694 um at -40 C, 1.269 um at
27 C and 0.841 um at 125 C. Section VI also lets the Fermi velocity and the count of channels follow
temperature. The first moves only c_q, which lies more than four orders of magnitude above c_e on li1
and met1 with the default inputs, and the references give no formula for the second, so both keep
their room values.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - source
   * - ``--tube-diameter``
     - 1 nm
     - Table II of the n-tier document
   * - ``--metallic-share``
     - 1/3
     - Table II of the n-tier document, which gives 1 and 1/3; the smaller share gives the larger
       resistance
   * - ``--mean-free-path``
     - 1.27 um at 300 K
     - Table II of the n-tier document
   * - ``--fanout-load``
     - four times the largest input capacitance of the output's own cell
     -

An unknown layer or material, a diameter, share, mean free path or fanout load that is not positive, a
share above 1 and a bundle too thin to hold one tube each stop the command with one line before any
simulation. With the defaults, li1 (0.17 by 0.1 um) holds 19,378 tubes, of which 6,459.3 are metallic, so
R_Q is 0.999 ohm, R_C 1.548 ohm and c_q 2,502 fF/um, and met1 (0.14 by 0.35 um) holds 55,816 tubes.

Deck
~~~~

The cell's transistors drive a line of 20 pi sections, each of R/20 with C/40 at both of its ends, through
(R_Q + R_C)/2 at the pin, with the other half between the line and the fanout capacitor
(``decks/wire_line.sp``). Pi sections put the line's own capacitance at its two ends as the SPEF writer
does, and leave the contact halves outside the line, where equation (3) places them. An ideal step into
20 sections reaches 50% at 0.37873 R C, against 0.37875 R C at 200 sections and 0.37844 R C at five
(``python doc/runs/wire_sections.py``, run on 2026-12-21 at 00:14 UTC). Each point sets every element
of the line and the fanout capacitor by ``alter``, so one deck serves every length and every line of a
state. ngspice refuses a resistor of zero and sets it to 1e-12 ohm with a warning, so a zero resistance
(metal contacts, a bundle no longer than its mean free path) is placed as 1 uohm. The input edge is that
of the first index slew (0.01 ns), and both output edges are measured from the input's 50% to the far
end's 50%.

Wire-mode fit
~~~~~~~~~~~~~

Rout fitted on lumped loads does not carry over to a resistive line (design review R22), so Rout and
Cout are fitted again on the line. The delay less its wire-only part is 0.69 Rout (Cout + c l + C_L), a
straight line in c l + C_L, fitted by least squares with each point's residual taken over its delay,
because the bound is a share of each delay and the delays of one fit span up to a factor of ten. The
lengths run from zero to the longest wire, at which c l + C_L runs geometrically over three points from
C_L alone to its value at the longest wire. The first lengths come from the longest wire of the lumped
fits, and fit and longest wire are repeated until the longest wire moves by less than 1%, four rounds at
most. The fit starts at zero length because every wire up to the longest is allowed and the load never
falls below C_L. An earlier fit over a twentieth of the longest wire to the longest, without weights,
missed a bundle on li1 at half its mean free path by 2.14 times the bound (ala_inv_4 at ss_125C_1v60,
59.8 ps against 54.0 ps, ``atlimitarcs verify --corner ss_125C_1v60`` on 2026-12-21 at 00:04 UTC).

Where the delay less its wire-only part falls as the line grows, no Rout fits, and the output and line
are reported as having no wire-mode fit. ``atlimitarcs limits`` prints them and exits with status 1, and
``atlimitarcs verify`` fails.

Check
~~~~~

.. list-table::
   :header-rows: 1

   * - length
     - position
   * - the longest wire
     - the result of the fit
   * - upper middle
     - c l + C_L at the geometric middle of the two longer fit lengths
   * - short
     - half the mean free path at the corner for a bundle, the geometric middle of the two shorter fit
       lengths for a metal

The cell's transistors drive the line at the three lengths, and wire_unseen is the worst error of
equation (3) with the wire-mode fit over the arc bound (5% or 2 ps), over the states, both edges, every
output and every line. The bench runs met1 of the kit's metal and of a SWCNT bundle
(``--wire met1:metal,met1:swcnt`` is the default of ``atlimitarcs verify``). Its wire decks run beside
the other checks, and the command prints their transients and ngspice seconds.

.. list-table::
   :header-rows: 1

   * - corner
     - wire_unseen, met1 both materials
     - worst at
     - transients
     - ngspice (s)
     - wire_unseen, li1 SWCNT
   * - tt_027C_1v80
     - 0.915
     - ala_inv_4 metal, 2793 um, fall, 434.5 ps against 415.5 ps
     - 258
     - 33.1
     - 0.985
   * - ss_n40C_1v60
     - 0.597
     - ala_inv_4 metal, 1823 um, fall, 255.7 ps against 248.3 ps
     - 210
     - 24.3
     - 0.521
   * - ss_027C_1v60
     - 0.717
     - ala_inv_4 metal, 2042 um, fall, 337.1 ps against 325.5 ps
     - 213
     - 24.9
     - 0.680
   * - ss_125C_1v60
     - 0.695
     - ala_inv_4 metal, 2215 um, fall, 453.0 ps against 437.8 ps
     - 249
     - 27.2
     - 0.699

The met1 figures are from ``atlimitarcs verify --corner CORNER --jobs 2`` on 2026-12-21 (ss_125C_1v60 at
00:11 UTC, ss_n40C_1v60 and ss_027C_1v60 from 00:15 to 00:17 UTC, tt_027C_1v80 at 00:18 UTC), and the li1
figures from the same command with ``--wire li1:swcnt`` from 00:19 to 00:23 UTC, all on the libraries of
an ``atlimitarcs lib --jobs 2`` build made just before. The worst point of every corner is the fall edge
of ala_inv_4 at its longest wire of the metal, whose resistance there is 0.9 times its lumped fall Rout
at ss_n40C_1v60 and 2.1 times at tt_027C_1v80, the corners of the least and the largest figure. The whole
verify run took 57.4 s at tt_027C_1v80 and 48.5 s at ss_125C_1v60 on two cores, against 42.2 s and
43.9 s for the same command at the commit before the wire mode (fdf41a2), on a machine shared with other
runs.

Longest wires at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``atlimitarcs limits --jobs 2 --wire met1:metal,met1:swcnt,li1:metal,li1:swcnt``, run on 2026-12-21
from 00:10 to 00:11 UTC on the cache of the same build (1,021 transients simulated, 85.2 s of ngspice),
with the default bundle and a 0.8 ns clock. On met1 the bundle, whose r is 0.20 to 0.41 ohm/um against
the metal's 0.70 to 1.17 ohm/um, lengthens the longest wire by 0.4 to 2.5%, and that of ala_inv_4 by 8 to
26%.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - fanout load (fF)
     - max_capacitance (fF)
     - metal (um)
     - SWCNT (um)
   * - ala_a21oi_1
     - tt_027C_1v80
     - 17.62
     - 87.14
     - 793.65
     - 811.63
   * - ala_ebufn_1
     - tt_027C_1v80
     - 13.24
     - 93.08
     - 866.37
     - 884.92
   * - ala_inv_1
     - tt_027C_1v80
     - 8.23
     - 95.23
     - 989.07
     - 1014.14
   * - ala_inv_4
     - tt_027C_1v80
     - 32.92
     - 61.67
     - 2792.96
     - 3509.15
   * - ala_mux2_1
     - tt_027C_1v80
     - 16.36
     - 84.20
     - 774.96
     - 792.52
   * - ala_nand3_1
     - tt_027C_1v80
     - 8.24
     - 88.92
     - 923.92
     - 942.88
   * - ala_a21oi_1
     - ss_n40C_1v60
     - 16.16
     - 39.87
     - 277.98
     - 279.17
   * - ala_ebufn_1
     - ss_n40C_1v60
     - 11.75
     - 46.03
     - 359.74
     - 361.06
   * - ala_inv_1
     - ss_n40C_1v60
     - 7.51
     - 48.92
     - 484.88
     - 487.54
   * - ala_inv_4
     - ss_n40C_1v60
     - 30.18
     - 128.58
     - 1823.36
     - 1976.78
   * - ala_mux2_1
     - ss_n40C_1v60
     - 15.71
     - 37.80
     - 259.56
     - 260.63
   * - ala_nand3_1
     - ss_n40C_1v60
     - 7.51
     - 44.75
     - 436.17
     - 438.52
   * - ala_a21oi_1
     - ss_027C_1v60
     - 16.63
     - 48.94
     - 376.88
     - 379.87
   * - ala_ebufn_1
     - ss_027C_1v60
     - 12.29
     - 55.13
     - 453.75
     - 456.96
   * - ala_inv_1
     - ss_027C_1v60
     - 7.76
     - 58.19
     - 586.88
     - 592.55
   * - ala_inv_4
     - ss_027C_1v60
     - 31.15
     - 116.69
     - 2041.70
     - 2310.77
   * - ala_mux2_1
     - ss_027C_1v60
     - 16.27
     - 46.05
     - 348.03
     - 350.68
   * - ala_nand3_1
     - ss_027C_1v60
     - 7.75
     - 53.85
     - 536.51
     - 541.56
   * - ala_a21oi_1
     - ss_125C_1v60
     - 17.34
     - 61.56
     - 509.83
     - 517.41
   * - ala_ebufn_1
     - ss_125C_1v60
     - 13.11
     - 67.53
     - 577.28
     - 585.26
   * - ala_inv_1
     - ss_125C_1v60
     - 8.11
     - 71.12
     - 723.39
     - 736.05
   * - ala_inv_4
     - ss_125C_1v60
     - 32.62
     - 117.17
     - 2214.80
     - 2657.72
   * - ala_mux2_1
     - ss_125C_1v60
     - 17.05
     - 56.38
     - 454.55
     - 460.95
   * - ala_nand3_1
     - ss_125C_1v60
     - 8.11
     - 47.65
     - 460.92
     - 464.58

li1 is 67 to 122 times as resistive as a bundle in its place (72.0 to 79.4 ohm/um against 0.59 to
1.19 ohm/um), and on it the bundle lengthens the longest wire of the cells that the metal fits by 1.49 to
2.62 times. ala_inv_1
at ss_125C_1v60, the case of R22, fits Rout 8.973 kohm and Cout 9.02 fF on li1 against its lumped
14.132 kohm and 2.72 fF. Three cells have no wire-mode fit on li1 of the metal: the wire's resistance at
the lumped longest wire is several times their Rout (79.4 ohm/um puts 16 kohm on 200 um, against 1.8 to
3.5 kohm for ala_inv_4 at ss_125C_1v60), and the delay at the far end then grows by less than the wire's
part of equation (3), so the rest falls as the line grows. The state and edge whose fit fails are named.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - metal (um)
     - SWCNT (um)
   * - ala_a21oi_1
     - tt_027C_1v80
     - no fit (A1->Y [A2=1 B1=0], fall)
     - 770.46
   * - ala_ebufn_1
     - tt_027C_1v80
     - 320.76
     - 840.86
   * - ala_inv_1
     - tt_027C_1v80
     - 369.69
     - 960.66
   * - ala_inv_4
     - tt_027C_1v80
     - no fit (A->Y, rise)
     - 2804.87
   * - ala_mux2_1
     - tt_027C_1v80
     - no fit (A0->X [A1=0 S=0], fall)
     - 752.31
   * - ala_nand3_1
     - tt_027C_1v80
     - 354.12
     - 896.54
   * - ala_a21oi_1
     - ss_n40C_1v60
     - no fit (A1->Y [A2=1 B1=0], fall)
     - 268.95
   * - ala_ebufn_1
     - ss_n40C_1v60
     - 234.29
     - 348.02
   * - ala_inv_1
     - ss_n40C_1v60
     - 295.91
     - 469.28
   * - ala_inv_4
     - ss_n40C_1v60
     - no fit (A->Y, rise)
     - 1796.58
   * - ala_mux2_1
     - ss_n40C_1v60
     - no fit (A0->X [A1=0 S=0], fall)
     - 251.11
   * - ala_nand3_1
     - ss_n40C_1v60
     - 269.32
     - 422.13
   * - ala_a21oi_1
     - ss_027C_1v60
     - no fit (A1->Y [A2=1 B1=0], fall)
     - 364.82
   * - ala_ebufn_1
     - ss_027C_1v60
     - 258.56
     - 439.14
   * - ala_inv_1
     - ss_027C_1v60
     - 316.76
     - 568.30
   * - ala_inv_4
     - ss_027C_1v60
     - no fit (A->Y, rise)
     - 2018.02
   * - ala_mux2_1
     - ss_027C_1v60
     - no fit (A0->X [A1=0 S=0], fall)
     - 336.87
   * - ala_nand3_1
     - ss_027C_1v60
     - 293.41
     - 519.50
   * - ala_a21oi_1
     - ss_125C_1v60
     - no fit (B1->Y [A1=0 A2=0], fall)
     - 492.88
   * - ala_ebufn_1
     - ss_125C_1v60
     - 271.03
     - 558.10
   * - ala_inv_1
     - ss_125C_1v60
     - 330.06
     - 699.39
   * - ala_inv_4
     - ss_125C_1v60
     - no fit (A->Y, rise)
     - 2147.72
   * - ala_mux2_1
     - ss_125C_1v60
     - no fit (A0->X [A1=0 S=0], fall)
     - 439.44
   * - ala_nand3_1
     - ss_125C_1v60
     - 271.68
     - 445.55

``tests/test_wire.py`` holds the hand calculations of one point each (r and c of met1 from the LEF and
at 125 C from the kit's tc1 and tc2, the tube count of li1 and of both parities, R_Q and R_C of the n-tier
document's 77 tubes, R_Q, c_q and the series c of an li1 bundle, and equation (3) of one wire), equation
(3) at zero length against the lumped form, the bundle below and above its mean free path, the longest
wire just inside and just outside 0.9 T, and the bad inputs. Its one simulated case is R22: ala_inv_1 at
ss_125C_1v60 into li1 of the metal and 8 fF, whose lumped fit over 3.55 to 71.1 fF puts 0.9 T at its
longest wire while the transistors there are faster by more than the bound, and whose wire-mode fit meets
the bound at the lengths it never saw.
