Design review findings
======================

Findings R1 to R10 are those of the design review document of the architecture, and cases S1 to S4 those of a second reading of the plan, filed as an issue. Each row gives the failing case, its severity, the fix or the reason there is none yet, and the test or run that covers it. Where a later part of the plan covers a finding, the row names that part and its row of ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Extracted netlists carry C lines and bare micrometre sizes, which a reader of X and M lines refuses, while dropping the C lines characterises a different circuit.
     - high
     - The reader accepts C and R elements, SI suffixes and bare micrometres. Recognition ignores C and treats R as a wire, and the deck writer (``decks.netlist``) places every element of the subcircuit unchanged.
     - ``tests/test_netlist.py`` (extracted form with C lines, the kit's scaled units, a garbled line, an unknown model, a missing include) and ``tests/test_recognise.py`` (a resistor as a wire). Extraction of the kit cells comes with the kit reference library (``plan:kitref``).
   * - R2
     - A transmission-gate mux with its data pins on the channels floated for every vector, and enumerating groups alone tried S and its inverse at the same level.
     - high
     - An input pin on a channel is a source at its vector value, and the whole cell is evaluated once for every input vector.
     - ``tests/test_recognise.py``: both mux topologies in ``tests/cases/``, contention, a floating node at a gate, the kit's mux2_1.
   * - R3
     - ngspice started without the kit's ``spinit`` gives devices with nf above 1 other diffusion sizes, 9% on an nf = 4 inverter.
     - high
     - Every run folder holds a ``.spiceinit`` made of the kit's ``libs.tech/combined/spinit`` and ``set num_threads=1``, and its text is part of every cache key.
     - ``tests/test_spiceinit.py``: an nf = 2 inverter falls in 11.12 ps with the kit's file and 11.37 ps without it at tt_027C_1v80, 1 fF. ``tests/test_pool.py`` shows that another start-up text gives another key.
   * - R4
     - Deleting a series n device of ala_nand3_1 leaves Y floating at A=B=C=1, so a rebuild stops and a fault whose build fails catches nothing.
     - high
     - The netlist fault has no build and is judged by signoff's logic check. A second entry runs ``atlimitarcs arcs --expect``.
     - The ``[[fault]]`` entries removed_pulldown and removed_pulldown_own_check in ``signoff/atlimitarcs.toml``, with ``tests/faults/removed_pulldown.patch``. ``tests/test_faults.py`` applies the patch to a copy and sees "function differs: Y at A=1 B=1 C=1".
   * - R5
     - The equation (3) fit at a 0.1 ns input slew from 0.5 fF missed loads outside the fit by 3.6 to 5.7 times the bound.
     - high
     - Fit and playback at the first index slew over max_capacitance / 20 to max_capacitance, every arc and side state, rise and fall apart, repeated until max_capacitance moves by less than 1%.
     - The sign-off bench ``atlimitarcs verify`` with the spec rows fit_unseen and playback at every corner (``doc/limits.rst``). ``tests/test_driver.py`` (Rout and Cout against two direct runs and an ideal RC, a planted wrong Cout caught) and ``tests/test_output_limits.py`` (the round limit just inside and just past).
   * - R6
     - The RMS current of the second period ran 31 to 50% above the settled value near the limit.
     - high
     - One input edge a period, settled pairs of periods, a scan before bisection and a light-load hand value.
     - ``tests/test_limits.py`` (the hand value of an RC, settling just inside and just past 0.1%, a curve that crosses twice, the twelve-step limit, time binding without bisection) and the spec row limits_confirmed at every corner.
   * - R7
     - Refinement re-ran whole tables under new deck hashes, 694 and 1,585 transients for one inverter's tables.
     - high
     - The cache holds one entry a point, so a round simulates only its new points. Both output edges are measured in one transient, one index serves every edge and state of an arc, and refinement and judging share one set of probes on every other grid line (``doc/tables.rst``). Each point sets its edges and load with ``alter``, without a reset that parsed the models again, and the time step follows the rule that the step study chose (``doc/time_step.rst``).
     - The commands of ``make bench JOBS=2 CELLS=ala_inv_1,ala_inv_4,ala_nand3_1 CORNERS=tt_027C_1v80,ss_125C_1v60`` on 2026-12-20 from 18:55 UTC, with the step rule cubic_07 and, at the same time on two other cores, with fine_3_200, then again with the cores swapped: 2,788 transients in 238 decks under either rule, the fits and RMS runs of the load limits included, and 220.2 s and 212.3 s of ngspice with cubic_07 against 210.4 s and 223.5 s with fine_3_200. Runs from 14:27 UTC gave 184.5 s and 252.9 s with fine_3_200 against 201.5 s and 269.0 s with tight_8_400. The first release took 8,736 transients and 628 s without load limits. A run on 2026-12-19 before the load limits gave 2,627 transients and 127 s. ``tests/test_pool.py`` (hits, corrupt entries, failed runs, two processes on one cache) and ``tests/test_tables.py`` (transients of a refined stand-in table).
   * - R8
     - A table judged at half the bound after the cap on points was left out although it met the full bound.
     - high
     - Intervals are split where a probe misses half the judging share, at most four rounds and 25 points an axis, and the final table is judged against the judging share, which is the full bound less the step rule's measured error (R13). Each run prints every arc's worst ratio beside that share.
     - ``tests/test_tables.py`` (insertion just below and just above half the share, the time bound at small values, the worst state in both orders) and ``tests/test_build.py`` (a table just past the share).
   * - R9
     - ``abc -liberty`` fails on the six-cell set, which has no buffer and no two-input NAND.
     - high
     - ``abc -g NAND,AOI3,MUX`` and a techmap that ``atlimitarcs techmap`` writes from the recognised functions, then a proof that the mapped netlist equals the design.
     - ``tests/test_techmap.py`` (the gates and pins against the truth tables, planted wrong techmaps whose proofs fail) and ``make map`` in CI, which maps and proves the adder with every own library.
   * - R10
     - A long period lets max_capacitance reach output transitions far beyond the slew index.
     - medium
     - Each corner's slew index and max_transition run up to the largest output transition at max_capacitance over the corner's cells, or to the kit's 1.5 ns where that is larger. The default clock of 0.8 ns leaves transitions near 1 ns at the time limit.
     - ``tests/test_build.py`` (the corner's slew top with the transitions in both orders) and ``tests/test_liberty.py`` (default_max_transition from the pins); ``atlimitarcs limits`` prints each output's transition at max_capacitance and its delay there at the top slew (``doc/limits.rst``).
   * - S1
     - One Rout per output and edge says neither input nor side state. On ala_a21oi_1 the pull-up through B1 is 1.5 Rp with A1=A2=0 and 2 Rp with A1=0, A2=1, so a time limit fitted in the first state is exceeded in the second, while the current limit must come from the strongest state.
     - high
     - Every arc and side state is fitted. C_time comes from the slowest state and the current limit from the state with the largest RMS current, and the direct runs at max_capacitance cover every state and edge.
     - ``tests/test_driver.py`` (the slowest state and the larger Rout picked in both orders), ``tests/test_limits.py`` (the largest state in both orders) and the limits_confirmed row of the sign-off.
   * - S2
     - An output joined to an input pin through channels loads that input with the output's net, which Liberty cannot express as one pin capacitance.
     - high
     - Recognition refuses any output that reaches an input pin through channels and names both pins, so a pass-gate output must be restored by an inverting or buffering stage.
     - ``tests/test_recognise.py``: ``tests/cases/mux2_tg_unbuffered_output.spice`` is refused naming X and A1.
   * - S3
     - A two-input NAND made from ala_nand3_1 by doubling an input switches two devices where the tables time one. With A and B tied, C=1, 0.1 ns input slew and 50 fF at tt_027C_1v80, the rise delay was 245 ps against 437 ps for the A arc, and the fall delay 456 ps against 438 ps.
     - high
     - The techmap ties the spare input to logic 1 (1'b1), so that one input switches as characterised; the ngspice netlist of the timed paths will tie it to VPWR.
     - ``tests/test_doubled_input.py`` repeats the simulation and ``tests/test_techmap.py`` holds the tied input (a techmap with the input tied to 0 fails its proof). The timed paths stand in the ``plan:paths`` row.
   * - S4
     - With midpoints in both axes a 10 by 10 index costs 361 transients, not 180, and a sample fallback would leave cells and corners unsigned in CI.
     - medium
     - Both output edges are measured in one transient, every transient is counted in the run report, and CI builds and signs off every built cell and corner with no sample.
     - The ``make check`` run in CI, whose transient count and wall time are given in the closing notes of the issues.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Refinement simulated every midpoint of the index, about four times its final points, so judging fewer of them saved nothing.
     - high
     - One stated set of probes (the interval midpoints on every other grid line of each axis) decides the refinement and judges the table, and each cell is judged by the sum of its slew-edge and load-edge errors, which bounds its centre to second order. ``doc/tables.rst`` gives the count per round and the argument.
     - ``tests/test_tables.py``: a planted table whose probes each sit at 0.6 of the bound while the unprobed centre sits at 1.2 is caught, the same table at 0.4 passes, and opposite curvatures that cancel at the centre are still caught. ``atlimitarcs centres`` simulates every cell centre of built tables (``doc/tables.rst``).
   * - R12
     - signoff pools every kit cell of a corner into one median, so leaving out a cell whose own median misses turns the check into a filter.
     - high
     - The six cells are characterised and judged together at each corner. A cell leaves the reference library only for the reasons that leave an own cell out (its confirmation), and an arc only for its own table, never for its error against the kit. A corner whose median misses is left out whole and listed with its median.
     - ``make kitref`` (which fails unless every part left out has its row in ``signoff/pending``) and ``signoff run signoff/kitref.toml`` in ``make check``; ``tests/test_pending_parts.py``; the medians per corner in ``doc/kitref.rst``.
   * - R13
     - A step rule allowed a tenth of the bound errs alike on grid points and probes, so a probe judged at 0.95 of the bound could lie past it.
     - high
     - The final table is judged at the full bound less the step rule's measured worst error, at most 0.9 of the bound.
     - ``tests/test_tables.py`` (the judging share from the measured error, a missing error refused) and the step study of ``doc/time_step.rst``.
   * - R14
     - The kit's groups carry no ``when``, so a state group compared with the kit's one group can match at most one state, and the kit's coarse grid needs interpolation.
     - high
     - The reference library is written with one unconditional group an arc (``--unconditional-only``) and starts each table from the kit's own index values (``--kit-index``), and ``atlimitarcs compare`` gives the median at the kit's points beside signoff's and the state that comes nearest.
     - ``tests/test_kit.py`` (the kit's index read without its values, a cell not in the kit refused) and ``tests/test_compare.py``; the figures in ``doc/kitref.rst``.
   * - R15
     - A projection from one average transient reads about half of the cost of the mux and the tri-state buffer.
     - medium
     - Each run reports the transients and ngspice seconds of every table, so the budget is projected per arc and side state from a table of each cell type.
     - The run report of ``make lib`` and the projection in the closing note of the cost issue. The share of the deck start-up in the ngspice seconds of ``make lib`` is in ``doc/time_step.rst`` (Cost).

Findings of the third review
----------------------------

The third review ran the third release against separate testbenches, the kit reference library, a probe
of whole timed paths and signoff's arcs check.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The kit's a21oi_1, a correct cell, was refused because charge sharing lifts its held Y by 0.193 V (10.7% of VDD) under a 20 ps edge and 1 fF, the verdict depended on the order of the vectors (0.101 V in reverse order), and the doubled-channel-length fault was caught only by the same 10% rule.
     - high
     - A held output is judged against the delay threshold, every held toggle runs after every input vector of the cell as the one before it, and the largest excursion from the rail is reported per cell and corner without a verdict (``doc/cells.rst``, Confirmation). The doubled-channel-length fault is a rebuild judged by signoff's arcs check.
     - ``tests/test_confirm.py`` (``tests/cases/nand2_shared_node.spice`` refused after one earlier vector with both vectors named, the threshold just inside and just past, the worst excursion in both orders, a missing or garbled measurement, the vector limit), ``tests/test_kit_findings.py`` (the kit's a21oi_1 confirmed at tt_025C_1v80 with 0.193 V, the same in both orders of its side states), ``tests/test_faults.py`` and the ``[[fault]]`` doubled_channel_length with ``fails = "arcs"``.
   * - R17
     - The last crossing of a tenth of the held current, the disable delay of the third release, jumped by 19 ps on the kit's ebufn_1 between slews of 0.0231 and 0.0249 ns, so its disable arc missed bilinear judging by 3.9 to 8.1 times the bound and was left out.
     - high
     - The disable delay is the output's 10% departure from its driven level, pulled towards the opposite rail through 3 VDD / I with 0.5 fF outside the pin, I being the stage's current into VDD/2. The charge definition, the other one that the plan allows, jumped by 27 ps on the kit's 1 to Z edge between 0.100 and 0.105 ns. The run over both and the reason for the choice are in ``doc/measurement.rst``.
     - ``tests/test_kit_findings.py`` (the kit's ebufn_1 within the bound across 0.0231 and 0.0249 ns and across 0.100 and 0.105 ns, both edges, and the charge definition's jump as a listed miss), ``tests/test_tristate.py`` (a switched resistor against the RC departures, each check of a point just inside and just past its limit, one point against the charge definition), ``doc/runs/disable_definitions.py``, and the stand-in check three_state_tables on the disable tables.
   * - R18
     - OpenSTA adds the Z capacitance of the driving ebufn_1 to its net while the tables already hold the driver's own charge, so a path through the bus driver came out 17.6% slow. signoff's arcs check places the whole index value as the load.
     - high
     - Every table of an output with a capacitance is measured at the index less that capacitance, its index starts 0.5 fF above it, and max_capacitance, the load search, the driver fit, the RMS current and ``verify`` count loads the same way (``doc/tables.rst``). signoff's ebufn_1 items stand on ``signoff/pending`` as 'tool:' rows, and the spec row three_state_tables stands in for them.
     - ``tests/test_tristate.py`` (the capacitor placed at the index less the pin, the index start), ``tests/test_driver.py`` (fit loads above the pin), ``tests/test_three_state_check.py`` (a hand-written single-cell deck at the index less the pin, and a deliberate test bug that places the whole index, which the figure catches), and the spec row three_state_tables of ``atlimitarcs verify`` at every corner.
   * - R19
     - The S groups of ala_mux2_1 under ``!A0&A1`` and ``A0&!A1`` were written non_unate.
     - medium
     - Each state group carries the sense of its own state (``recognise.state_sense``), and the unconditional group keeps the sense over all states.
     - ``tests/test_recognise.py`` (each S state's sense against the truth table for all three mux topologies, every arc kind and level pair, levels of another kind refused, the joined sense in both orders) and signoff's liberty check on the rebuilt library.
   * - R23
     - 90% of the delivered charge moved from 73.8 to 53.8 ps on the kit's ebufn_1 as the window grew from 0.3 to 6 ns, and with a slow inner node the own ala_ebufn_1 followed it to 13 times its real let-go time.
     - high
     - The chosen definition reads the first departure of the pulled output, which the window does not move once it holds the departure. Every disable transient runs on for at least 1.5 ns after the input edge.
     - ``tests/test_tristate.py::test_doubled_window_moves_no_disable_point``: doubling the window moves no point of either ebufn_1 by more than a tenth of the bound, both edges (the charge definition's 1 to Z transitions, which move by 0.17 and 0.34, stand as listed misses), and the window column of the run in ``doc/measurement.rst``.
   * - R22
     - ala_inv_1 at ss_125C_1v60, fitted on lumped loads (Rout 14.13 kohm over 3.55 to 71.1 fF), put 331 um of li1 and 5 fF at 720.0 ps by equation (3) against 624.4 ps on a 20-segment line (+15.3%), while an ideal step behind the same Rout and Cout agreed within 0.7 to 3.6%. The LEF's r is that of one temperature.
     - high
     - ``--wire LAYER:MATERIAL`` on ``limits`` and ``verify``: Rout and Cout fitted again on the cell's transistors driving 20 pi sections at three lengths from zero to the longest wire, weighted by each delay, until the longest wire moves by less than 1%. The metal's r follows the kit's tc1 and tc2 of the layer's resistor model (met1 1.3048 times at 125 C). The longest wire meets 0.9 T into four times the cell's largest input capacitance (``doc/limits.rst``). On li1 of the metal, ala_a21oi_1, ala_inv_4 and ala_mux2_1 have no wire-mode fit, which the command names.
     - The spec row wire_unseen of ``atlimitarcs verify`` on met1 of the metal and of a SWCNT bundle at every corner (0.597 to 0.915 in the runs of 2026-12-21 02:05 UTC), and ``tests/test_wire.py`` (the lumped fit missing the transistors on li1 where the wire-mode fit meets them, the hand values of met1's r at 125 C, equation (3) of one wire and at zero length, the longest wire just inside and just outside 0.9 T).
   * - R24
     - A swap of rise and fall planted in the three-state assignment of the table code would be repeated by a stand-in check that measured through the same set-up, so nothing would fail.
     - high
     - The stand-in check (``three_state_check.py``) runs one hand-written template a three-state arc and edge, which names the output's starting level and the input edge, and finds the edge from the truth table, apart from the table code (``doc/three_state_check.rst``).
     - The ``[[fault]]`` entries swapped_enable_edge and swapped_disable_edge with ``fails = "spec:three_state_tables"``, ``tests/test_faults.py``, and ``tests/test_three_state_check.py`` (the template for each group type and table, the edge in both polarities of the enable).
   * - R21
     - With one enable for both driver groups of the adder's bus, the sum driver of y[4] turned on one inverter stage before the other driver let go, and the two drove the bus against each other: 357.8 ps in ngspice against 181.0 ps with the other driver released early (-49%), which is what OpenSTA's enable arc assumes.
     - high
     - ``designs/adder_bus.v`` has an enable for each driver group (``en_sum``, ``en_a``). The enable path of ``designs/adder_bus.paths`` starts at ``en_sum`` with ``en_a`` held at 0 in both tools, and its end pin starts at the rail opposite to its driven level, as the enable arc is measured. The mapping proof assumes the design's own condition that no two drivers of the bus are on at once.
     - ``tests/test_adder_bus.py`` and ``tests/adder_bus_tb.v`` (all 2,048 vectors, contention resolved to x bit by bit, planted faults with hand counts), ``tests/test_techmap.py`` (a gate netlist enabled at the wrong level fails the proof), ``tests/test_paths.py`` (the enable path's last stage is the TE_B to Z arc) and the spec row paths at every corner (``doc/paths.rst``).
   * - R25
     - OpenSTA's ``write_sdf`` writes a conditional arc's COND entries before its unconditional IOPATH, and after ``read_sdf`` every state group took the unconditional value without a warning: the mux select under A0=1 A1=0 fell in 144.0 ps before the read and in 195.5 ps after it, and the B1 to Y arc of an a21oi under A1=0 A2=0 rose in 68.1 ps before and 100.4 ps after.
     - high
     - Paths are timed from the Liberty and the SPEF, never from an SDF read back (``flows/paths.tcl``). The map flow times the COND entry that differs most from its unconditional entry before and after ``read_sdf``; where the value is lost it writes the SDF again with each unconditional entry ahead of its COND entries and requires the value to hold after reading that file.
     - ``tests/test_sta.py`` (OpenSTA's own order loses the mux select's state value and the rewritten order keeps it, the rewrite of a hand-written SDF, the probe's choice with two states in both orders, a garbled SDF) and ``make map`` in CI (``doc/paths.rst``, Conditional arcs and the SDF).
