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

From ``atlimitarcs limits --jobs 6 --temp 150``, run on 2026-12-20 at 01:54 UTC on an empty cache with
the step rule tight_8_400. Rout and Cout are those of the state and edge that set the time limit. The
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
     - 10.823
     - 9.29
     - 87.13
     - time binds
     - 87.13
     - time
     - 0.9360
     - 1.3488
   * - ala_ebufn_1
     - tt_027C_1v80
     - 10.830
     - 7.45
     - 88.90
     - time binds
     - 88.90
     - time
     - 0.9303
     - 0.8004
   * - ala_inv_1
     - tt_027C_1v80
     - 10.662
     - 2.73
     - 95.14
     - time binds
     - 95.14
     - time
     - 1.0077
     - 1.4157
   * - ala_inv_4
     - tt_027C_1v80
     - 2.725
     - 8.62
     - 374.28
     - 61.64
     - 61.64
     - current
     - 0.1701
     - 0.6624
   * - ala_mux2_1
     - tt_027C_1v80
     - 10.683
     - 13.56
     - 84.12
     - time binds
     - 84.12
     - time
     - 0.8935
     - 1.0757
   * - ala_nand3_1
     - tt_027C_1v80
     - 11.038
     - 5.62
     - 88.92
     - time binds
     - 88.92
     - time
     - 0.9730
     - 1.4013
   * - ala_a21oi_1
     - ss_n40C_1v60
     - 21.640
     - 8.35
     - 39.87
     - time binds
     - 39.87
     - time
     - 0.8506
     - 1.5567
   * - ala_ebufn_1
     - ss_n40C_1v60
     - 21.631
     - 5.92
     - 42.32
     - time binds
     - 42.32
     - time
     - 0.8559
     - 1.1098
   * - ala_inv_1
     - ss_n40C_1v60
     - 20.320
     - 2.44
     - 48.91
     - time binds
     - 48.91
     - time
     - 0.9530
     - 1.6188
   * - ala_inv_4
     - ss_n40C_1v60
     - 4.920
     - 8.31
     - 203.79
     - 128.63
     - 128.63
     - current
     - 0.6067
     - 1.3580
   * - ala_mux2_1
     - ss_n40C_1v60
     - 20.444
     - 13.27
     - 37.77
     - time binds
     - 37.77
     - time
     - 0.7426
     - 1.5066
   * - ala_nand3_1
     - ss_n40C_1v60
     - 20.469
     - 6.23
     - 44.75
     - time binds
     - 44.75
     - time
     - 0.9237
     - 1.6200
   * - ala_a21oi_1
     - ss_027C_1v60
     - 18.045
     - 8.88
     - 48.94
     - time binds
     - 48.94
     - time
     - 0.8719
     - 1.4553
   * - ala_ebufn_1
     - ss_027C_1v60
     - 18.025
     - 6.82
     - 51.07
     - time binds
     - 51.07
     - time
     - 0.8692
     - 1.0198
   * - ala_inv_1
     - ss_027C_1v60
     - 17.184
     - 2.57
     - 58.16
     - time binds
     - 58.16
     - time
     - 0.9674
     - 1.5455
   * - ala_inv_4
     - ss_027C_1v60
     - 4.194
     - 8.69
     - 240.09
     - 116.73
     - 116.73
     - current
     - 0.4763
     - 1.1786
   * - ala_mux2_1
     - ss_027C_1v60
     - 17.266
     - 14.43
     - 46.01
     - time binds
     - 46.01
     - time
     - 0.7714
     - 1.3490
   * - ala_nand3_1
     - ss_027C_1v60
     - 17.310
     - 6.43
     - 53.85
     - time binds
     - 53.85
     - time
     - 0.9426
     - 1.5461
   * - ala_a21oi_1
     - ss_125C_1v60
     - 14.675
     - 9.55
     - 61.56
     - time binds
     - 61.56
     - time
     - 0.9113
     - 1.3392
   * - ala_ebufn_1
     - ss_125C_1v60
     - 14.665
     - 8.15
     - 63.01
     - time binds
     - 63.01
     - time
     - 0.8976
     - 0.9385
   * - ala_inv_1
     - ss_125C_1v60
     - 14.131
     - 2.73
     - 71.11
     - time binds
     - 71.11
     - time
     - 0.9994
     - 1.4421
   * - ala_inv_4
     - ss_125C_1v60
     - 3.477
     - 9.16
     - 290.93
     - 117.24
     - 117.24
     - current
     - 0.4091
     - 0.9788
   * - ala_mux2_1
     - ss_125C_1v60
     - 14.202
     - 17.14
     - 56.33
     - time binds
     - 56.33
     - time
     - 0.7971
     - 1.1182
   * - ala_nand3_1
     - ss_125C_1v60
     - 19.568
     - 5.68
     - 47.65
     - time binds
     - 47.65
     - time
     - 0.9133
     - 1.2563

Above 125 C
-----------

``atlimitarcs limits --temp 150`` simulates ss at 1.60 V and 150 C as it does any corner, and extends the
trend of Rout and Cout of every state and edge over the three ss corners (a quadratic through -40, 27
and 125 C) to 150 C. Every line and file that it writes for that temperature is marked "extrapolated
beyond 125 C", and nothing of it joins a library. In the run above, the simulated C_time at 150 C and the one from the trend differ by 0.0%
(ala_nand3_1) to 1.1% (ala_a21oi_1, ala_ebufn_1). ala_inv_4 stays current-bound at 117.6 fF.

.. list-table::
   :header-rows: 1

   * - cell
     - Rout simulated (kohm)
     - Rout from the trend (kohm)
     - C_time simulated (fF)
     - C_time from the trend (fF)
     - difference
   * - ala_a21oi_1
     - 14.039
     - 14.175
     - 64.64
     - 63.92
     - -1.1%
   * - ala_ebufn_1
     - 14.030
     - 14.171
     - 65.91
     - 65.15
     - -1.1%
   * - ala_inv_1
     - 13.566
     - 13.645
     - 74.18
     - 73.70
     - -0.6%
   * - ala_inv_4
     - 3.341
     - 3.360
     - 303.13
     - 301.32
     - -0.6%
   * - ala_mux2_1
     - 13.613
     - 13.719
     - 58.81
     - 58.20
     - -1.0%
   * - ala_nand3_1
     - 20.227
     - 20.219
     - 45.93
     - 45.91
     - -0.0%
