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
output and simulates them again on an empty cache of its own at every corner.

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
