Time step
=========

Every table point is one ngspice transient. Its ``tran`` line and solver tolerances come from a step
rule (``steps.StepRule``), which takes two figures of the point: the input ramp R, the rail-to-rail
length of the straight input edge, and the expected output transition T, the load search's straight
line at the point's load (at least 5 ps). The tables use the rule named by ``steps.DEFAULT``, which is
cubic_07, and the charge of an input capacitance keeps fine_3_200 (:doc:`measurement`). Each rule's worst error against the reference in the studies below is held in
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
   * - cubic_07, cubic_10, cubic_15
     - max(T, R / 5)
     - reltol 1e-4, trtol 0.7, 1 or 1.5, chgtol 1e-16 C, cubic crossings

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

The cubic rules keep the fine rules' reltol and chgtol and read every output crossing off the cubic
through the four nearest time points (:doc:`measurement`). At the fine rules' steps most of the
remaining error is the straight line that ``meas`` draws between two time points, so the cubic rules
can loosen trtol to 0.7, 1 or 1.5 and cap the step only at T and R / 5.

Study
-----

``atlimitarcs study`` runs every rule over ala_inv_1, ala_inv_4 and ala_nand3_1 at tt_027C_1v80 and
ss_125C_1v60, ten arcs with one side state each. Each arc gets 8 slews and 5 loads, spaced
geometrically from 0.01 ns and 0.5 fF to the slew top and to the load at which ``tables.load_search``
puts the output transition at the limit, which gives 40 points an arc with the four corners of its range
and 400 points in all. The first range takes the kit header's 1.5 ns for both tops. The slow range
(``--limit 6.5 --slew-limit 5``) covers the kit's slow tables, with slews to 5 ns and loads to the one
whose output reaches 6.5 ns, and uses the reference reference_long, because a 0.05 ps step over windows
of tens of nanoseconds would take hours.

Every rule runs every point on an empty cache of its own. The ngspice seconds are the sum over a rule's
decks, the deck start-up included. An error is the difference from the reference in cell_rise or
cell_fall (delay) and in rise_transition or fall_transition (slew), as a share of the arc bound at that
point, which is 5% of the reference value or 2 ps, whichever is larger. The worst share is the larger
of the delay and slew shares over the 400 points. Before any rule is judged, the reference is run again
at half its step on the four corners of every arc's range and must move no value by more than a
hundredth of the bound.

Results
-------

Two runs were made from the project folder on 2026-12-20 on four ngspice runs at once, with no other
simulation on the machine: ``atlimitarcs study --jobs 4`` from 17:41 to 18:07 UTC and ``atlimitarcs study
--limit 6.5 --slew-limit 5 --reference reference_long --jobs 4`` from 18:07 to 18:15 UTC.

.. list-table::
   :header-rows: 1

   * - cell
     - top load, first range
     - top load, slow range
   * - ala_inv_1 tt_027C_1v80
     - 142.2 fF
     - 619.7 fF
   * - ala_inv_4 tt_027C_1v80
     - 567.9 fF
     - 2,471 fF
   * - ala_nand3_1 tt_027C_1v80
     - 139.2 fF
     - 616.1 fF
   * - ala_inv_1 ss_125C_1v60
     - 107.4 fF
     - 469.4 fF
   * - ala_inv_4 ss_125C_1v60
     - 438.9 fF
     - 1,913 fF
   * - ala_nand3_1 ss_125C_1v60
     - 80.0 fF
     - 355.7 fF

.. list-table::
   :header-rows: 1

   * - rule
     - first range, worst share
     - first range, ngspice seconds
     - slow range, worst share
     - slow range, ngspice seconds
   * - fixed
     - 0.122
     - 30.1
     - 0.120
     - 46.0
   * - bounded_50
     - 1.241
     - 23.4
     - 2.405
     - 21.6
   * - edge_50_200
     - 0.063
     - 28.0
     - 0.125
     - 29.4
   * - edge_40_150
     - 0.110
     - 24.3
     - 0.204
     - 24.8
   * - tight_12
     - 0.128
     - 14.7
     - 0.302
     - 19.2
   * - tight_6_50
     - 0.107
     - 17.6
     - 0.346
     - 18.1
   * - tight_6_200
     - 0.102
     - 19.8
     - 0.090
     - 19.8
   * - tight_6_400
     - 0.102
     - 19.8
     - 0.090
     - 21.4
   * - tight_8_400
     - 0.098
     - 19.5
     - 0.093
     - 22.4
   * - tight_10_400
     - 0.092
     - 22.3
     - 0.090
     - 22.5
   * - fine_2_200
     - 0.073
     - 17.6
     - 0.110
     - 20.7
   * - fine_3_200
     - 0.086
     - 19.9
     - 0.076
     - 20.1
   * - finer_3_200
     - 0.065
     - 18.7
     - 0.060
     - 23.6
   * - cubic_07
     - 0.040
     - 17.0
     - 0.087
     - 18.1
   * - cubic_10
     - 0.047
     - 16.5
     - 0.112
     - 16.8
   * - cubic_15
     - 0.074
     - 18.6
     - 0.138
     - 19.0

The references took 3,376.6 s (reference) and 902.5 s (reference_long). At half their step they moved
no value by more than 0.0010 ps (0.0005 of the bound) and 0.080 ps (0.0007 of the bound). The same decks
with every line after the stimulus left out took 5.7 s over either range.

Two earlier runs of the same commands on three ngspice runs, from 17:01 to 17:39 UTC while other
simulations shared the machine, gave the same errors to the last digit. Their seconds differ from those
of the later runs by up to 43% for the same rule (over the first range fine_3_200 took 13.9 s against
19.9 s, over the slow range fixed took 55.7 s against 46.0 s), which is more than the differences among
the rules that pass.

Choice
------

The study picks the cheapest rule whose worst share stays within a tenth of the bound at every point.
Over the first range that was cubic_10 (0.047, 16.5 s) and over the slow range cubic_07 (0.087, 18.1 s).
cubic_10 misses the slow range with 0.112 (0.22 ps against the 2 ps bound, ala_nand3_1 tt_027C_1v80
A->Y cell_fall at a 5 ns slew and 2.96 fF), where a short output edge under a long input ramp is left
to the truncation-error control. cubic_07 holds both ranges and is the rule of the tables. Its worst
points are ala_inv_1 ss_125C_1v60 fall_transition at 0.733 ns and 28.1 fF (0.60 ps, 0.040 of the bound)
and ala_nand3_1 tt_027C_1v80 C->Y cell_fall at 5 ns and 2.96 fF (0.175 ps, 0.087). ``steps.MEASURED_ERROR``
holds 0.0873 for it, so its judging share is 1 - 0.0873, capped at 0.9.

The cost issue asks for a rule at least 3 times cheaper than fixed, the rule before the study, within a
tenth of the bound. cubic_07 took 17.0 s against 30.1 s over the first range, 1.77 times lower, and
18.1 s against 46.0 s over the slow range, 2.54 times lower. The threefold saving is not reached over
the first range, and no rule of the study reaches it there.

Cost
----

``doc/runs/control_cost.py``, run on 2026-12-20 at 19:00 UTC with no other simulation on the machine,
splits the cost of a point.

.. list-table::
   :header-rows: 1

   * - part
     - cost
   * - deck start-up, reading the kit's models (ala_inv_1, tt_027C_1v80)
     - 401 ms a deck
   * - one ``meas``, ``let`` or ``echo`` line
     - 0.06 to 0.07 ms
   * - the four sample lines of one cubic crossing
     - 0.34 ms, six crossings a point
   * - 40 points of ala_inv_1 A->Y over the first range, one deck, fixed
     - 2.06 s, 1,179 time points and 3,016 Newton iterations a transient
   * - the same under fine_3_200
     - 1.14 s, 323 time points and 1,058 Newton iterations a transient
   * - the same under cubic_07
     - 0.88 s, 212 time points and 757 Newton iterations a transient

Above the deck start-up, that arc costs 3.5 times less under cubic_07 than under fixed, and with it 2.3
times less. Each of the four corners of the input PWL restarts the step far below the last one and at
first order, and the step then at most doubles, so the corners alone take tens of time points a
transient whatever the rule. Over the study's 400 points the decks without their transients took 5.7 s,
and the control lines add about 0.7 s, or 1.5 s with cubic crossings. A threefold saving over the first
range, 10.0 s against fixed's 30.1 s, would leave 2.8 s for the transients, 8 times less than fixed's
23.7 s, where cubic_07's took 9.8 s. Gear integration took about a third more time points than trapezoidal integration at the same
tolerances and is not used.

In the flow the deck start-up weighs more, because the load search, the input capacitances, the RMS runs
and each round of refinement ask a few points at a time. The commands of ``make bench`` with two jobs
(ala_inv_1, ala_inv_4 and ala_nand3_1 at tt_027C_1v80 and ss_125C_1v60 from an empty cache) were run on
2026-12-20 from 18:55 UTC under cubic_07 and, at the same time on two other cores, under fine_3_200 (the
code of commit e952186), then again with the cores swapped. Both rules took 2,788 transients in 238
decks, about 12 a deck. cubic_07 took 220.2 s and 212.3 s of ngspice, fine_3_200 210.4 s and 223.5 s,
which is no difference beyond the noise. At 0.4 s a deck, the start-up is about 95 s of those 215 s. In
the CI run of 2026-12-20 from 15:27 UTC, ``make lib`` simulated 17,314 transients in 1,337 decks, about 530
s of start-up in its 1,773 ngspice seconds. Putting the arcs and side states of a cell in one deck, with
every input driven by a source that each point sets, is the next saving.

Earlier runs
------------

The rule of the tables was tight_6_50 from a study on 2026-12-19, tight_8_400 from two runs on
2026-12-20 at 01:08 UTC, and fine_3_200 from four runs on 2026-12-20 between 12:25 and 13:57 UTC. The
figures of :doc:`limits`, :doc:`kitref` and row R7 of :doc:`design_review` name the rule of the run
that made them. Those runs measured the rules of the table above before the cubic rules existed, with the
same errors to within 0.03 of the bound and ngspice seconds that moved by up to 35% between runs.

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
