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

From ``atlimitarcs limits --jobs 6 --temp 150``, run on 2026-12-20 at 00:05 UTC on an empty cache.
Rout and Cout are those of the state and edge that set the time limit. The transition is the largest
over the states and edges at max_capacitance with a 0.01 ns input, and the delay the slowest there with
an input at the top of the slew index (1.5 ns at every corner).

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
     - 10.825
     - 9.25
     - 87.15
     - time binds
     - 87.15
     - time
     - 0.9364
     - 1.3489
   * - ala_ebufn_1
     - tt_027C_1v80
     - 10.836
     - 7.45
     - 88.85
     - time binds
     - 88.85
     - time
     - 0.9295
     - 0.7996
   * - ala_inv_1
     - tt_027C_1v80
     - 10.670
     - 2.73
     - 95.07
     - time binds
     - 95.07
     - time
     - 1.0071
     - 1.4153
   * - ala_inv_4
     - tt_027C_1v80
     - 2.724
     - 8.64
     - 374.42
     - 61.66
     - 61.66
     - current
     - 0.1702
     - 0.6625
   * - ala_mux2_1
     - tt_027C_1v80
     - 10.690
     - 13.55
     - 84.07
     - time binds
     - 84.07
     - time
     - 0.8930
     - 1.0753
   * - ala_nand3_1
     - tt_027C_1v80
     - 11.038
     - 5.62
     - 88.91
     - time binds
     - 88.91
     - time
     - 0.9733
     - 1.4012
   * - ala_a21oi_1
     - ss_n40C_1v60
     - 21.649
     - 8.30
     - 39.90
     - time binds
     - 39.90
     - time
     - 0.8511
     - 1.5566
   * - ala_ebufn_1
     - ss_n40C_1v60
     - 21.627
     - 5.93
     - 42.32
     - time binds
     - 42.32
     - time
     - 0.8559
     - 1.1098
   * - ala_inv_1
     - ss_n40C_1v60
     - 20.347
     - 2.43
     - 48.85
     - time binds
     - 48.85
     - time
     - 0.9520
     - 1.6190
   * - ala_inv_4
     - ss_n40C_1v60
     - 4.926
     - 8.28
     - 203.56
     - 128.62
     - 128.62
     - current
     - 0.6064
     - 1.3581
   * - ala_mux2_1
     - ss_n40C_1v60
     - 20.443
     - 13.27
     - 37.77
     - time binds
     - 37.77
     - time
     - 0.7427
     - 1.5066
   * - ala_nand3_1
     - ss_n40C_1v60
     - 20.469
     - 6.23
     - 44.75
     - time binds
     - 44.75
     - time
     - 0.9240
     - 1.6200
   * - ala_a21oi_1
     - ss_027C_1v60
     - 18.053
     - 8.83
     - 48.97
     - time binds
     - 48.97
     - time
     - 0.8723
     - 1.4552
   * - ala_ebufn_1
     - ss_027C_1v60
     - 18.021
     - 6.83
     - 51.07
     - time binds
     - 51.07
     - time
     - 0.8693
     - 1.0199
   * - ala_inv_1
     - ss_027C_1v60
     - 17.196
     - 2.57
     - 58.11
     - time binds
     - 58.11
     - time
     - 0.9673
     - 1.5447
   * - ala_inv_4
     - ss_027C_1v60
     - 4.198
     - 8.68
     - 239.89
     - 116.72
     - 116.72
     - current
     - 0.4766
     - 1.1786
   * - ala_mux2_1
     - ss_027C_1v60
     - 17.275
     - 14.41
     - 45.99
     - time binds
     - 45.99
     - time
     - 0.7710
     - 1.3487
   * - ala_nand3_1
     - ss_027C_1v60
     - 17.310
     - 6.43
     - 53.85
     - time binds
     - 53.85
     - time
     - 0.9427
     - 1.5461
   * - ala_a21oi_1
     - ss_125C_1v60
     - 14.681
     - 9.49
     - 61.59
     - time binds
     - 61.59
     - time
     - 0.9117
     - 1.3395
   * - ala_ebufn_1
     - ss_125C_1v60
     - 14.665
     - 8.14
     - 63.01
     - time binds
     - 63.01
     - time
     - 0.8979
     - 0.9386
   * - ala_inv_1
     - ss_125C_1v60
     - 14.146
     - 2.72
     - 71.04
     - time binds
     - 71.04
     - time
     - 0.9984
     - 1.4415
   * - ala_inv_4
     - ss_125C_1v60
     - 3.480
     - 9.15
     - 290.68
     - 117.15
     - 117.15
     - current
     - 0.4089
     - 0.9784
   * - ala_mux2_1
     - ss_125C_1v60
     - 14.196
     - 17.15
     - 56.35
     - time binds
     - 56.35
     - time
     - 0.7974
     - 1.1185
   * - ala_nand3_1
     - ss_125C_1v60
     - 19.568
     - 5.68
     - 47.65
     - time binds
     - 47.65
     - time
     - 0.9132
     - 1.2563

Above 125 C
-----------

``atlimitarcs limits --temp 150`` simulates ss at 1.60 V and 150 C as it does any corner, and extends the
trend of Rout and Cout of every state and edge over the three ss corners (a quadratic through -40, 27
and 125 C) to 150 C. Every line and file that it writes for that temperature is marked "extrapolated
beyond 125 C", and nothing of it joins a library. In the run above, the simulated C_time at 150 C and
the one from the trend differ by 0.0% (ala_nand3_1) to 1.2% (ala_ebufn_1, ala_mux2_1). ala_inv_4 stays
current-bound at 117.6 fF.

.. list-table::
   :header-rows: 1

   * - cell
     - Rout simulated (kohm)
     - Rout from the trend (kohm)
     - C_time simulated (fF)
     - C_time from the trend (fF)
     - difference
   * - ala_a21oi_1
     - 14.044
     - 14.180
     - 64.67
     - 63.95
     - -1.1%
   * - ala_ebufn_1
     - 14.026
     - 14.175
     - 65.92
     - 65.14
     - -1.2%
   * - ala_inv_1
     - 13.564
     - 13.665
     - 74.18
     - 73.61
     - -0.8%
   * - ala_inv_4
     - 3.341
     - 3.363
     - 303.11
     - 301.02
     - -0.7%
   * - ala_mux2_1
     - 13.622
     - 13.707
     - 58.78
     - 58.25
     - -0.9%
   * - ala_nand3_1
     - 20.227
     - 20.216
     - 45.93
     - 45.91
     - -0.0%
