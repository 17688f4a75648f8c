# AtLimitArcs

AtLimitArcs characterises standard cells of the sky130 kit from their transistors. It reads a SPICE subcircuit, finds the cell's function and every timing arc with its sense and side states, confirms each finding in ngspice, measures NLDM delay and slew tables with midpoint refinement and the input pin capacitances, and writes one Liberty library per corner. Every number in a library comes from this project's own ngspice runs on the kit's device models.

The findings of the design review, each with the test or run that covers it, are in `doc/design_review.rst`.

## Setup

`PDK_ROOT` must name the folder that holds `sky130A`, for example `PDK_ROOT=/opt/pdk` for a kit in `/opt/pdk/sky130A`. The tools of the table under "Tools and packages" must be on `PATH`.

Every `make` target makes the virtual environment `.venv` first, when it is missing or older than `pyproject.toml`, and installs the package into it with its test dependencies. `make .venv/installed` makes the environment alone. The `atlimitarcs` command is installed in `.venv/bin`, which a fresh shell does not have on its `PATH`, so the command is run as `.venv/bin/atlimitarcs` or after `. .venv/bin/activate`. The `make` targets put `.venv/bin` on their own `PATH`.

The commands are run from the top of the clone, because the cells, the limits file and the build folder are found relative to it (`cells/`, `signoff/atlimitarcs.limits.toml`, `build/`).

| make variable | default | used by |
|---|---|---|
| `CELLS` | the six own cells, comma-separated | `lib`, `bench` |
| `CORNERS` | the four corners of the limits file, comma-separated | `lib`, `map`, `bench` |
| `JOBS` | empty, so every core | `lib`, `kitref`, `bench` (as `--jobs`) |
| `KITREF_CELLS`, `KITREF_CORNERS` | the six kit cells and the four kit corners | `kitref`, `map` |

For example `make lib CELLS=ala_inv_1 CORNERS=tt_027C_1v80 JOBS=2` builds one cell at one corner with two ngspice runs at once.

## Commands

| command | what it does |
|---|---|
| `make lib` | characterises the own cells (`cells/`) at every corner of the specification and writes `build/lib/CORNER/atlimitarcs__CORNER.lib` |
| `make test` | runs the tests alone (`python -m pytest -q`) |
| `make check` | runs the tests, rebuilds every library and the kit reference library from an empty cache and runs both sign-offs |
| `make kitref` | extracts the kit's inv_1, inv_4, nand3_1, a21oi_1, mux2_1 and ebufn_1 from their layouts (`signoff extract signoff/kitref.toml`) and characterises them by the same flow into `build/kitref/CORNER/kitref__CORNER.lib` at tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ss_100C_1v60; a cell that its confirmation refuses, or an arc whose table misses, is left out, and the run fails unless each such part has its row in `signoff/pending` |
| `make map` | maps `designs/adder_bus.v` onto every library written (each own corner and each built corner of the kit reference library), proves the mapped netlist equal to the design, writes its wires (`designs/adder_bus.wires`) as SPEF and has OpenSTA read the library, netlist and SPEF, write SDF and read it back, all in `build/map/LIBRARY/` |
| `make bench` | builds the cells at each corner from an empty cache of its own and prints the transients, decks, ngspice seconds and wall seconds of each corner |
| `atlimitarcs arcs FILE [--cell NAME] [--expect VERILOG]` | prints each output's function and three_state and each arc's sense and side states; with `--expect` it exits 1 and prints "function differs" when the Verilog model disagrees |
| `atlimitarcs lib [--cells A,B] [--corners X,Y] [--jobs N]` | characterises the named cells and corners and assembles the libraries; other cells' results in `build/cells/CORNER/` are kept, so one cell can be rebuilt alone |
| `atlimitarcs limits [--cells A,B] [--corners X,Y] [--temp 150]` | prints Rout, Cout, C_time, C_rms, max_capacitance, the limit that binds, the transition at max_capacitance and the delay there at the largest index slew, per output and corner; `--temp` adds ss at 1.60 V and that temperature, marked "extrapolated beyond 125 C", beside the trend of the three ss corners |
| `atlimitarcs verify [--corner X]` | simulates the written driver models and load limits again and prints fit_unseen, playback and limits_confirmed, and runs every table of a three-state output against hand-written decks at the index less the pin capacitance and prints three_state_tables (`doc/three_state_check.rst`); the sign-off runs it at every corner. It refuses a budget other than the one that the library was built with. It reads the result of every cell of `--cells` (by default all six) at that corner from `build/cells/CORNER/`, so the corner's whole library must be built first (`make lib CORNERS=X`) |
| `atlimitarcs compare [--built build/kitref]` | prints, per kit reference cell and corner, the median and worst error against the kit's own tables at the kit's index points, and the median of each side state |
| `atlimitarcs compare --models binned [--corners X,Y] [--jobs N]` | runs the extracted kit cells (`build/extracted/`) at the kit's index points under the combined set and under the binned set of `libs.tech/ngspice`, and prints each set's median error against the kit's tables per cell and corner, then the ratio of ss_100C_1v60 to tt_025C_1v80 of each cell's first arc at four index points beside the kit's own ratio (`doc/kitref.rst`, Model sets). It writes no library, keeps its runs and cache in `build/models/`, and takes its corners, ff_n40C_1v95 among them, from `src/atlimitarcs/model_corners.toml`; every other command refuses `--models` |
| `atlimitarcs study [--cells A,B] [--corners X,Y]` | runs the time-step study of `doc/time_step.rst` again, for new device models or a new ngspice |
| `atlimitarcs centres --cells A,B --corners X,Y` | simulates every cell centre of the built tables, which the probes leave out, and prints the worst error beside the judge's estimate |

The test command is `make check`, and CI runs it through `.ci/run`, which first checks that the tools below are present.

Every command checks its inputs before its first simulation and stops a bad one with a single line that names the file and line or the option. A cell or corner named twice is refused, and so is an output, build or cache folder that cannot be written. The reader refuses a device whose length, or width of one finger (w/nf), lies in no bin of the kit's model for that device at the corner's process (`arcs`, which has no corner, uses the kit's tt section). Sizes are read in micrometres, in the kit's scaled form (w=650000u is 0.65 um) or bare (w=0.65), so `w=1u` is 1e-06 um and is refused.

`lib`, `limits` and `verify` take the load-limit budget as `--period` (ns, default 0.8), `--current-density` (RMS current density J per unit wire width, mA/um, default 1) and `--wire-width` (um, default 0.3), so the current limit is J w = 0.3 mA. With these defaults the time limit binds for ala_inv_1, ala_nand3_1, ala_a21oi_1, ala_mux2_1 and ala_ebufn_1 at every corner and the current limit for ala_inv_4 at every corner (`atlimitarcs limits`, run of 2026-12-20 in `doc/limits.rst`). A clock of 0.8 ns also keeps the output transition at max_capacitance below the kit's 1.5 ns, inside the range of the time-step study.

The corners come from `signoff/atlimitarcs.limits.toml`, the specification's locked file. This release builds ala_inv_1, ala_inv_4, ala_nand3_1, ala_a21oi_1, ala_mux2_1 and ala_ebufn_1 at tt_027C_1v80, ss_n40C_1v60, ss_027C_1v60 and ss_125C_1v60. Every cell, corner, figure and fault of the design that is not built yet is a row of `signoff/pending`. The reference manual is `doc/index.rst`.

## Mapping

`atlimitarcs techmap` writes a Yosys techmap from the functions recognised in the cells' transistor netlists, never from their names: `$_NOT_` onto the inverter of least input capacitance, `$_NAND_` onto the three-input NAND with its spare input tied to 1, `$_AOI3_` onto the a21oi, `$_MUX_` onto the mux and `$_TBUF_` onto the ebufn behind an inverter, each with the pins that its truth table gives. The flow (`flows/map.tcl`, `yosys -c`) runs `proc`, `tribuf`, `synth`, `abc -g NAND,AOI3,MUX` and the techmap (a library without an a21oi or a mux is mapped with the gates that it has, for example `abc -g NAND,MUX`), and proves the result equal to the design with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`; a proof left undecided fails the run. It maps with `abc -g` because `abc -liberty` fails on this cell set with Yosys 0.69: yosys-abc reports that its genlib reader finds no buffer and no AND2, NAND2, OR2 or NOR2 gate, and Yosys stops with "ABC failed with status B". `tribuf` runs before `synth`, whose first pass stops at a bus with two drivers. `atlimitarcs spef` takes r and c per micrometre of each layer from the kit's technology LEF (RPERSQ over the width, CPERSQDIST times the width plus twice EDGECAPACITANCE), and `atlimitarcs sta` fails on any error or warning line of OpenSTA. OpenSTA's SDF carries no three-state disable arcs, so those arcs keep OpenSTA's own delays after the SDF is read back. The mapped netlist and the SDF at tt_027C_1v80 are committed in `designs/samples/` and compared with the ones just built by signoff's rebuilt check.

## Tools and packages

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`), Yosys | reading the written Liberty in the tests |
| Icarus Verilog (`iverilog`, `vvp`) | evaluating the hand-written Verilog models |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models, `libs.tech/combined/spinit` and the hd library header |

The Python dependencies are sympy and liberty-parser, and pytest for the tests, all from PyPI. The least-squares fit of the driver model is written out in Python and needs no numpy. The architecture also names Dask for a distributed scheduler. That option is not built yet, so Dask is not installed and was not looked up.

## Sign-off

The project needs the machine's `signoff` command, which simulates the cells again and judges the libraries (`signoff run signoff/atlimitarcs.toml` for the own library, `signoff run signoff/kitref.toml` for the kit reference library). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, so the library is not signed off and no release is cut while that list holds a row. `make check` prints the pending list after the sign-off and fails when the sign-off fails.

## Run reports

A run of `atlimitarcs lib` prints, for every arc, the final index size, the number of refinement rounds, the transients its tables need and its worst midpoint error as a share of the arc bound (5% or 2 ps), then one line with the wall time, the time spent in ngspice, the decks, the transients and the cache hits. Results are cached per measured point in `build/cache/` (or `$ATLIMITARCS_CACHE`), so a second run simulates only what changed. Each entry keeps a SHA-256 digest of its value. An entry that is not UTF-8 text, does not parse, or whose value no longer matches its digest is deleted and run again, and so is an entry written before the digest was kept.
