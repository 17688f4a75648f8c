Time step
=========

Every table point is one ngspice transient. Its ``tran`` line and solver tolerances come from a step
rule (``steps.StepRule``), which takes two figures of the point: the input ramp R, the rail-to-rail
length of the straight input edge, and the expected output transition T, the load search's straight
line at the point's load (at least 5 ps). The tables use the rule named by ``steps.DEFAULT``, which is
fine_3_200. Each rule's worst error against the reference in the studies below is held in
``steps.MEASURED_ERROR``, and that of the rule in use is taken off the bound when a final table is
judged (see :doc:`tables`).

Rules
-----

A fixed rule gives ``tran`` a step that also caps ngspice's own step. A bounded rule writes
``tran tmax stop 0 tmax`` and leaves the step to ngspice's truncation-error control under tmax. Every
rule writes reltol, trtol and chgtol, because an option set for one point stays set for the next point
of the same deck. The defaults are ngspice's own (reltol 1e-3, trtol 7, chgtol 1e-14 C).

.. list-table::
   :header-rows: 1

   * - rule
     - step or tmax
     - tolerances
   * - fixed
     - step max(0.2 ps, T / 25)
     - defaults
   * - reference
     - tmax 0.05 ps
     - reltol 1e-5
   * - bounded_50
     - max(R, T) / 50
     - defaults
   * - edge_50_200
     - max(T / 50, R / 200)
     - defaults
   * - edge_40_150
     - max(T / 40, R / 150)
     - defaults
   * - tight_12
     - max(R, T) / 12
     - trtol 0.07, chgtol 1e-17 C
   * - tight_6_50
     - max(T / 6, R / 50)
     - trtol 0.07, chgtol 1e-17 C
   * - tight_6_200
     - max(T / 6, R / 200)
     - trtol 0.07, chgtol 1e-17 C
   * - tight_6_400
     - max(T / 6, R / 400)
     - trtol 0.07, chgtol 1e-17 C
   * - tight_8_400
     - max(T / 8, R / 400)
     - trtol 0.07, chgtol 1e-17 C
   * - tight_10_400
     - max(T / 10, R / 400)
     - trtol 0.07, chgtol 1e-17 C
   * - fine_2_200
     - max(T / 2, R / 200)
     - reltol 1e-4, trtol 0.3, chgtol 1e-16 C
   * - fine_3_200
     - max(T / 3, R / 200)
     - reltol 1e-4, trtol 0.3, chgtol 1e-16 C
   * - finer_3_200
     - max(T / 3, R / 200)
     - reltol 1e-4, trtol 0.2, chgtol 1e-16 C
   * - reference_long
     - max(0.05 ps, T / 2000, R / 20000)
     - reltol 1e-5

The rules fixed and the references take ramps and transitions from 1 ps to 100 ns. The other rules
take ramps from 10 ps to 9 ns and transitions from 5 ps to 8 ns, which holds the kit's slow tables
(slews to 5 ns, a ramp of 8.3 ns) and the load search's guesses. A point outside a rule's range raises ``StepError`` and is not clamped.

At the default chgtol, the charge on an output node of a few femtofarads (0.9 fC on 0.5 fF at 1.8 V)
lies far below the tolerance, so the truncation-error control does not shorten the step on that node.
Under a slow input ramp the output edge of a lightly loaded cell is short against the ramp and is then
crossed in a few steps of tmax. The tight rules lower chgtol and trtol so that the control acts on such
edges.

The fine rules lower reltol to 1e-4 instead of trtol. reltol sets the Newton tolerance as well as the
charge error that the truncation-error control allows, and it bounds most of the error that remains
under the tight rules. Its margin lets the fine rules take a looser trtol and a longer tmax.

Study
-----

The study that chose the rule was run from the project folder on 2026-12-19, from 23:38 to 23:53 UTC,
with ``atlimitarcs study --jobs 4 --out /tmp/study2``, on the decks that set each point with ``alter``.
It covered ala_inv_1, ala_inv_4 and ala_nand3_1 at tt_027C_1v80 and ss_125C_1v60, ten arcs with one
side state each. The top load of each output came from ``tables.load_search`` at the 1.5 ns limit.

.. list-table::
   :header-rows: 1

   * - cell
     - top load at tt_027C_1v80
     - top load at ss_125C_1v60
   * - ala_inv_1
     - 142.1 fF
     - 107.3 fF
   * - ala_inv_4
     - 567.5 fF
     - 438.7 fF
   * - ala_nand3_1
     - 139.1 fF
     - 80.0 fF

Each arc had 8 slews from 0.01 ns to 1.5 ns and 5 loads from 0.5 fF to its top load, both spaced
geometrically, which gives 40 points an arc with the four corners of its range, and 400 points in all.
Every rule ran every point on an empty cache of its own, four ngspice runs at a time. The ngspice seconds
are the sum over a rule's decks, start-up included, measured once on a shared machine. An error is the
difference from the reference in cell_rise or cell_fall (delay) and in rise_transition or
fall_transition (slew), taken as a share of the arc bound at that point, which is 5% of the reference
value or 2 ps, whichever is larger. The table gives each rule's worst share and the error in ps at that
point.

.. list-table::
   :header-rows: 1

   * - rule
     - worst delay error
     - share of bound
     - worst slew error
     - share of bound
     - ngspice seconds
   * - reference
     - 0
     - 0
     - 0
     - 0
     - 2584.0
   * - fixed
     - 3.596 ps
     - 0.122
     - 0.424 ps
     - 0.079
     - 27.3
   * - bounded_50
     - 1.141 ps
     - 0.571
     - 7.799 ps
     - 1.241
     - 20.9
   * - edge_50_200
     - 1.506 ps
     - 0.063
     - 0.318 ps
     - 0.057
     - 25.8
   * - edge_40_150
     - 1.200 ps
     - 0.083
     - 0.618 ps
     - 0.110
     - 22.0
   * - tight_12
     - 0.185 ps
     - 0.093
     - 2.299 ps
     - 0.123
     - 18.6
   * - tight_6_50
     - 0.293 ps
     - 0.095
     - 0.733 ps
     - 0.095
     - 18.4

.. list-table::
   :header-rows: 1

   * - rule
     - worst delay at
     - worst slew at
   * - fixed
     - ala_inv_1 ss_125C_1v60 cell_fall, 0.0856 ns, 107.3 fF
     - ala_inv_4 tt_027C_1v80 fall_transition, 0.0856 ns, 97.8 fF
   * - bounded_50
     - ala_inv_4 ss_125C_1v60 cell_fall, 1.5 ns, 0.5 fF
     - ala_inv_4 tt_027C_1v80 rise_transition, 1.5 ns, 0.5 fF
   * - edge_50_200
     - ala_inv_4 tt_027C_1v80 cell_fall, 0.0419 ns, 567.5 fF
     - ala_inv_4 tt_027C_1v80 fall_transition, 1.5 ns, 0.5 fF
   * - edge_40_150
     - ala_nand3_1 ss_125C_1v60 C->Y cell_rise, 0.01 ns, 22.5 fF
     - ala_inv_4 tt_027C_1v80 fall_transition, 1.5 ns, 0.5 fF
   * - tight_12
     - ala_inv_1 tt_027C_1v80 cell_fall, 1.5 ns, 2.05 fF
     - ala_nand3_1 ss_125C_1v60 B->Y rise_transition, 1.5 ns, 6.32 fF
   * - tight_6_50
     - ala_nand3_1 tt_027C_1v80 A->Y cell_fall, 1.5 ns, 0.5 fF
     - ala_nand3_1 ss_125C_1v60 A->Y rise_transition, 0.358 ns, 6.32 fF

The same 400 points with every line after the stimulus left out, which leaves the deck start-up and
the ``alter`` lines of each point, took 8.5 ngspice seconds. A first run of the study on 2026-12-19,
with decks that set each point with ``alterparam`` and a ``reset``, chose the same rule at 0.0962 of the
bound. Those decks took 17.0 s without their transients, and the rules fixed and tight_6_50 took 37.5 s
and 26.4 s.

Reference check
---------------

The reference was run again at half its step (0.025 ps, reltol 1e-5) on the four corners of every arc's
range, 40 transients in 816.5 ngspice seconds. No value moved by more than 0.0016 ps, which is 0.0004 of
the bound (ala_nand3_1 tt_027C_1v80 C->Y cell_fall at 1.5 ns, 0.5 fF). The study requires less than a
hundredth of the bound, so the reference was not tightened. The reference itself took 6.5 ngspice
seconds a transient.

Choice
------

The study picks the cheapest rule whose worst delay and slew errors both stay within a tenth of the
bound at every point. Over this range that rule was tight_6_50, with 0.095 of the bound at 18.4 ngspice
seconds, which the slow tables below replaced. Its
margin to the tenth is small, and edge_50_200 holds 0.063 at 25.8 s. The rule used before the study,
fixed, misses the tenth by its delay error of 0.122 at ala_inv_1 ss_125C_1v60, 0.0856 ns, 107.3 fF, and
so do edge_40_150, tight_12 and bounded_50. ``steps.MEASURED_ERROR`` holds 0.0962 for tight_6_50, the
larger figure of the two runs, so the judging share is 1 - 0.0962 = 0.904, capped at 0.9.

The cost issue asks for a rule whose ngspice seconds over the study points are at least 3 times lower
than those of rule fixed, with its worst error within a tenth of the bound. The error condition is
met. The cost condition is not met: tight_6_50 took 18.4 s against 27.3 s for fixed, 1.48 times lower.
Above the 8.5 s that the decks take without their transients, fixed took 18.8 s and tight_6_50 took
9.9 s, 1.9 times lower. The transient counts, which the probes of :doc:`tables` cut, and the reset that
``alter`` removed bring the larger saving (``make bench`` in :doc:`design_review`, row R7).

Slow tables
-----------

The kit's slow tables, which the kit reference library reproduces, run to input slews of 5 ns and output
transitions of 5 ns, past the range of the first study, where tight_6_50 refuses a point. The study was
therefore run again over that range with ``atlimitarcs study --limit 6.5 --slew-limit 5 --reference
reference_long`` (slews from 0.01 to 5 ns, loads up to the one whose output reaches 6.5 ns). Its
reference, reference_long, takes a maximum step of max(0.05 ps, T / 2000, R / 20000) at reltol 1e-5,
because a 0.05 ps step over windows of tens of nanoseconds would take hours. At half that step it moved
no value by more than 0.09 ps, 0.0008 of the bound. There tight_6_50 reached 0.346 of the bound (0.69 ps
against a 2 ps bound, ala_inv_4 tt_027C_1v80 cell_fall at 5 ns, 35 fF), because a step of R / 50 is
167 ps on an 8.3 ns ramp. Rules that tie the maximum step to a finer share of the ramp were added, and
the first range was run again with them, on the decks of the present windows and measurements.

Two runs started on 2026-12-20 at 01:08 UTC on four ngspice runs each, ``atlimitarcs study --jobs 4``
and ``atlimitarcs study --limit 6.5 --slew-limit 5 --reference reference_long --jobs 4``, made
tight_8_400 the rule of the tables, at 0.098 of the bound over the first range and 0.093 over the slow
range. It took 22.3 ngspice seconds over the first range against 32.5 s for fixed, 1.46 times lower.

Cost
----

A deck spends about 0.4 s reading the kit's models before its first point. A point whose transient
stops at 1 ps costs about 1 ms more than its ``alter`` lines alone, and the rest of a point's time is
its transient. Over the first range a transient of tight_8_400 takes 509 time points and 1,369 Newton
iterations on average, and one of fixed takes 1,005 and 2,601. Most time points of a bounded rule lie on
the output edges, where trtol 0.07 holds the step near a thirteenth of the edge, and every corner of the
input PWL restarts the step near 4 fs. Raising tmax from T / 8 to T took one light-load point only from
503 to 343 time points. Gear integration took about a third more time points than trapezoidal
integration at the same tolerances and is not used.

The pool puts up to 64 points in a deck (``pool.CHUNK``, 32 before), so the 40 points of a study arc run
in one deck instead of two. This halves the start-up of every rule alike, to about 5 s over the 400
points, and changes no value, because every point sets its own load, edges and options.

Four runs were made on 2026-12-20 from the project folder on three ngspice runs at once, with the fine
rules and decks of up to 64 points.

.. list-table::
   :header-rows: 1

   * - command
     - start and end (UTC)
   * - ``atlimitarcs study --jobs 3``
     - 12:25 to 12:55
   * - ``atlimitarcs study --limit 6.5 --slew-limit 5 --reference reference_long --jobs 3``
     - 13:00 to 13:11
   * - ``atlimitarcs study --jobs 3``
     - 13:19 to 13:48
   * - ``atlimitarcs study --limit 6.5 --slew-limit 5 --reference reference_long --jobs 3``
     - 13:48 to 13:57

The two runs of a range simulated the same decks and measured the same errors. Their ngspice seconds
differ, because another characterisation shared the machine during the first two runs. In the first two
runs fixed took 42.3 s and 49.1 s, and in the last two 32.4 s and 32.0 s. The table gives the errors and
the seconds of the last two runs. The worst share is the larger of the delay and slew shares.

.. list-table::
   :header-rows: 1

   * - rule
     - first range, worst share
     - first range, ngspice seconds
     - slow range, worst share
     - slow range, ngspice seconds
   * - fixed
     - 0.122
     - 32.4
     - 0.120
     - 32.0
   * - edge_50_200
     - 0.063
     - 28.3
     - 0.125
     - 28.2
   * - tight_6_50
     - 0.116
     - 17.9
     - 0.345
     - 17.2
   * - tight_6_200
     - 0.116
     - 19.4
     - 0.091
     - 20.2
   * - tight_8_400
     - 0.098
     - 19.6
     - 0.093
     - 22.6
   * - tight_10_400
     - 0.090
     - 21.2
     - 0.090
     - 22.4
   * - fine_2_200
     - 0.076
     - 16.7
     - 0.113
     - 18.2
   * - fine_3_200
     - 0.089
     - 17.3
     - 0.075
     - 19.2
   * - finer_3_200
     - 0.070
     - 18.8
     - 0.055
     - 20.6

The same decks without their transients took 4.7 s over the first range and 5.1 s over the slow range.
fine_2_200 fails the slow range (0.23 ps against a 2 ps bound, ala_inv_4 tt_027C_1v80 cell_fall at
5 ns, 35 fF). fine_3_200 is the cheapest rule that stays within a tenth of the bound over both ranges,
with 0.089 at ala_nand3_1 ss_125C_1v60 A->Y rise_transition, 0.733 ns, 6.3 fF, and it is the rule that
the tables use. Its judging share is 1 - 0.0887, capped at 0.9.

fine_3_200 took 17.3 ngspice seconds over the first range against 32.4 s for fixed, 1.87 times lower,
and 19.2 s against 32.0 s over the slow range, 1.67 times lower. The threefold saving that the cost issue
asks is not reached. Without the deck start-up the ratios would be 2.2 and 1.9, so the transients
themselves set the limit. The seconds of one rule varied by up to 35% between runs of the same
decks, which is larger than the differences among the cheaper bounded rules. In the flow itself,
``make bench`` with two jobs over the three cells at both corners (2,788 transients) took 184.5 s and
252.9 s of ngspice under fine_3_200 against 201.5 s and 269.0 s under tight_8_400, in two pairs of runs
made side by side on separate cores on 2026-12-20 from 14:27 UTC, the second pair with the cores swapped.

Running the study
-----------------

``atlimitarcs study`` repeats the study for new device models or a new ngspice. It prints the report,
writes it to ``time_step.txt`` and ``time_step.csv`` in the output folder and exits with 1 when the
reference moves by more than a hundredth of the bound at half its step, when no rule stays within a
tenth, or when a run fails. A rule whose run fails is reported as failed and is not chosen. The result
is not applied by the command. ``steps.DEFAULT`` and ``steps.MEASURED_ERROR`` are edited to match the
report.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--cells``
     - ala_inv_1,ala_inv_4,ala_nand3_1
     - cells to study
   * - ``--corners``
     - tt_027C_1v80,ss_125C_1v60
     - corners from ``signoff/atlimitarcs.limits.toml``
   * - ``--jobs``
     - 4
     - ngspice runs at once
   * - ``--out``
     - ``build/study``
     - folder for the report
