# AtLimitArcs

AtLimitArcs characterises standard cells of the sky130 kit from their transistors. It reads a SPICE subcircuit, finds the cell's function and every timing arc with its sense and side states, confirms each finding in ngspice, measures NLDM delay and slew tables with midpoint refinement and the input pin capacitances, and writes one Liberty library per corner. Every number in a library comes from this project's own ngspice runs on the kit's device models.

The findings of the design review, each with the test or run that covers it, are in `doc/design_review.rst`.

## Setup

`PDK_ROOT` must name the folder that holds `sky130A`, for example `PDK_ROOT=$HOME/pdk` for a kit in `$HOME/pdk/sky130A`. The tools of the table under "Tools and packages" must be on `PATH`.

Every `make` target makes the virtual environment `.venv` first, when it is missing or older than `pyproject.toml`, and installs the package into it with its test dependencies and its `dask` extra. `make .venv/installed` makes the environment alone. The `atlimitarcs` command is installed in `.venv/bin`, which a fresh shell does not have on its `PATH`, so the command is run as `.venv/bin/atlimitarcs` or after `. .venv/bin/activate`. The `make` targets put `.venv/bin` on their own `PATH`.

The commands are run from the top of the clone, because the cells, the limits file and the build folder are found relative to it (`cells/`, `signoff/atlimitarcs.limits.toml`, `build/`).

| make variable | default | used by |
|---|---|---|
| `CELLS` | the six own cells, comma-separated | `lib`, `bench`, `bench-dask` |
| `CORNERS` | the four corners of the limits file, comma-separated | `lib`, `map`, `bench` |
| `JOBS` | empty, so every core | `lib`, `kitref`, `bench` (as `--jobs`) |
| `KITREF_CELLS`, `KITREF_CORNERS` | the six kit cells and the three kit corners that the sign-off judges | `kitref`, `map` |
| `BENCH_CORNER` | tt_027C_1v80 | `bench-dask` |

For example `make lib CELLS=ala_inv_1 CORNERS=tt_027C_1v80 JOBS=2` builds one cell at one corner with two ngspice runs at once.

## Commands

| command | what it does |
|---|---|
| `make lib` | characterises the own cells (`cells/`) at every corner of the specification and writes `build/lib/CORNER/atlimitarcs__CORNER.lib` |
| `make test` | runs the tests alone (`python -m pytest -q`) |
| `make check` | runs the tests, rebuilds every library and the kit reference library from an empty cache and runs both sign-offs |
| `make kitref` | extracts the kit's inv_1, inv_4, nand3_1, a21oi_1, mux2_1 and ebufn_1 from their layouts (`signoff extract signoff/kitref.toml`) and characterises them by the same flow into `build/kitref/CORNER/kitref__CORNER.lib` at tt_025C_1v80, tt_100C_1v80 and ss_n40C_1v60, the corners that the sign-off judges (`make kitref KITREF_CORNERS=ss_100C_1v60` builds the corner that misses the kit median, for a study); a cell that its confirmation refuses, or an arc whose table misses, is left out, and the run fails unless each such part has its row in `signoff/pending`; it then holds ebufn_1's three-state tables to the arc bound at each corner (`atlimitarcs verify --only three_state_tables --at-most 1`), in place of signoff's arcs check on those items, which loads Z with the whole index (the 'tool:' rows of `signoff/pending`) |
| `make map` | maps `designs/adder_bus.v` onto every library written (each own corner and each built corner of the kit reference library), proves the mapped netlist equal to the design, writes its wires (`designs/adder_bus.wires`) as SPEF and has OpenSTA read the library, netlist and SPEF, write SDF and read it back, all in `build/map/LIBRARY/`; one conditional arc is timed before and after the read (`doc/paths.rst`) |
| `make bench` | builds the cells at each corner from an empty cache of its own and prints the transients, decks, ngspice seconds and wall seconds of each corner |
| `make bench-dask` | builds the cells at `BENCH_CORNER` through the local pool with four jobs and through local Dask clusters of one, two and four workers, all pinned to the same four cores and each from an empty cache, prints the wall time, ngspice seconds, decks and transients of each run and fails unless the four libraries are equal below the header line (`doc/dask.rst`); it is not part of `make check` |
| `atlimitarcs arcs FILE [--cell NAME] [--expect VERILOG]` | prints each output's function and three_state and each arc's sense and side states; with `--expect` it exits 1 and prints "function differs" when the Verilog model disagrees |
| `atlimitarcs lib [--cells A,B] [--corners X,Y] [--jobs N \| --scheduler ADDRESS]` | characterises the named cells and corners and assembles the libraries; other cells' results in `build/cells/CORNER/` are kept, so one cell can be rebuilt alone |
| `atlimitarcs limits [--cells A,B] [--corners X,Y] [--temp 150]` | prints Rout, Cout, C_time, C_rms, max_capacitance, the limit that binds, the transition at max_capacitance and the delay there at the largest index slew, per output and corner; `--temp` adds ss at 1.60 V and that temperature, marked "extrapolated beyond 125 C", beside the trend of the three ss corners |
| `atlimitarcs limits --wire LAYER:MATERIAL[,...] [--tube-diameter NM] [--metallic-share S] [--mean-free-path UM] [--fanout-load FF]` | adds, per output and corner, the longest wire of the layer that meets 0.9 T into the fanout load by equation (3), from Rout and Cout fitted again on the cell's transistors driving that line, beside max_capacitance; the material is `metal` (the kit's own, r from the LEF and the layer's resistor model at the corner's temperature) or `swcnt` (a bundle of the same cross-section, tube diameter default 1 nm, metallic share default 1/3, mean free path default 1.27 um at 300 K); the fanout load defaults to four times the largest input capacitance of the cell (`doc/limits.rst`) |
| `atlimitarcs verify [--corner X]` | simulates the written driver models and load limits again and prints fit_unseen, playback and limits_confirmed, and runs every table of a three-state output against hand-written decks at the index less the pin capacitance and prints three_state_tables (`doc/three_state_check.rst`), and fits every output again on met1 of the kit's metal and of a SWCNT bundle (`--wire`, default `met1:metal,met1:swcnt`, with the options of `limits`) and prints wire_unseen, the worst error of equation (3) at the longest wire and at two lengths that the fit never used; the sign-off runs it at every corner. It refuses a budget other than the one that the library was built with. It reads the result of every cell of `--cells` (by default all six) at that corner from `build/cells/CORNER/`, so the corner's whole library must be built first (`make lib CORNERS=X`) |
| `atlimitarcs paths [--corner X]` | times the paths of `designs/adder_bus.paths` in OpenSTA, from the library and the SPEF with the other inputs held by case analysis, and in one ngspice deck of the mapped netlist built from the cells' transistors and the SPEF's RC networks, and prints every path and edge, the stages of the worst edge, a single-cell run of its last stage and worst_error_pct (`doc/paths.rst`); the sign-off runs it at every corner after `make lib` and `make map`, whose `build/lib/CORNER/` and `build/map/CORNER/` it reads |
| `atlimitarcs compare [--built build/kitref]` | prints, per kit reference cell and corner, the median and worst error against the kit's own tables at the kit's index points, and the median of each side state |
| `atlimitarcs compare --models binned [--corners X,Y] [--jobs N]` | runs the extracted kit cells (`build/extracted/`) at the kit's index points under the combined set and under the binned set of `libs.tech/ngspice`, and prints each set's median error against the kit's tables per cell and corner, then the ratio of ss_100C_1v60 to tt_025C_1v80 of each cell's first arc at four index points beside the kit's own ratio (`doc/kitref.rst`, Model sets). It writes no library, keeps its runs and cache in `build/models/`, and takes its corners, ff_n40C_1v95 among them, from `src/atlimitarcs/model_corners.toml`; every other command refuses `--models` |
| `atlimitarcs study [--cells A,B] [--corners X,Y]` | runs the time-step study of `doc/time_step.rst` again, for new device models or a new ngspice |
| `atlimitarcs centres --cells A,B --corners X,Y` | simulates every cell centre of the built tables, which the probes leave out, and prints the worst error beside the judge's estimate |

The test command is `make check`, and CI runs it through `.ci/run`, which first checks that the tools below are present.

Every command checks its inputs before its first simulation and stops a bad one with a single line that names the file and line or the option. A cell or corner named twice is refused, and so is an output, build or cache folder that cannot be written. The reader refuses a device whose length, or width of one finger (w/nf), lies in no bin of the kit's model for that device at the corner's process (`arcs`, which has no corner, uses the kit's tt section). Sizes are read in micrometres, in the kit's scaled form (w=650000u is 0.65 um) or bare (w=0.65), so `w=1u` is 1e-06 um and is refused.

`lib`, `limits` and `verify` take the load-limit budget as `--period` (ns, default 0.8), `--current-density` (RMS current density J per unit wire width, mA/um, default 1) and `--wire-width` (um, default 0.3), so the current limit is J w = 0.3 mA. With these defaults the time limit binds for ala_inv_1, ala_nand3_1, ala_a21oi_1, ala_mux2_1 and ala_ebufn_1 at every corner and the current limit for ala_inv_4 at every corner (`atlimitarcs limits`, run of 2026-12-20 in `doc/limits.rst`). A clock of 0.8 ns also keeps the output transition at max_capacitance below the kit's 1.5 ns, inside the range of the time-step study.

The corners come from `signoff/atlimitarcs.limits.toml`, the specification's locked file. This release builds ala_inv_1, ala_inv_4, ala_nand3_1, ala_a21oi_1, ala_mux2_1 and ala_ebufn_1 at tt_027C_1v80, ss_n40C_1v60, ss_027C_1v60 and ss_125C_1v60. Every cell, corner, figure and fault of the design that is not built yet is a row of `signoff/pending`. The reference manual is `doc/index.rst`.

## Mapping

`atlimitarcs techmap` writes a Yosys techmap from the functions recognised in the cells' transistor netlists, never from their names: `$_NOT_` onto the inverter of least input capacitance, `$_NAND_` onto the three-input NAND with its spare input tied to 1, `$_AOI3_` onto the a21oi, `$_MUX_` onto the mux and `$_TBUF_` onto the ebufn behind an inverter, each with the pins that its truth table gives. The flow (`flows/map.tcl`, `yosys -c`) runs `proc`, `tribuf`, `synth`, `abc -g NAND,AOI3,MUX` and the techmap (a library without an a21oi or a mux is mapped with the gates that it has, for example `abc -g NAND,MUX`), and proves the result equal to the design with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`; a proof left undecided fails the run. The bus has two driver groups with an enable each, so the proof assumes the design's own condition that no two drivers are on at once (`tribuf -formal` states it, `chformal -assert2assume` makes it an assumption). It maps with `abc -g` because `abc -liberty` fails on this cell set with Yosys 0.69: yosys-abc reports that its genlib reader finds no buffer and no AND2, NAND2, OR2 or NOR2 gate, and Yosys stops with "ABC failed with status B". `tribuf` runs before `synth`, whose first pass stops at a bus with two drivers. `atlimitarcs spef` takes r and c per micrometre of each layer from the kit's technology LEF (RPERSQ over the width, CPERSQDIST times the width plus twice EDGECAPACITANCE), and `atlimitarcs sta` fails on any error or warning line of OpenSTA. OpenSTA's SDF carries no three-state disable arcs, so those arcs keep OpenSTA's own delays after the SDF is read back. OpenSTA writes a conditional arc's unconditional IOPATH after its COND entries and, reading that order back, gives every state the unconditional value; the flow then writes the SDF again with the unconditional entry first (`doc/paths.rst`). Timed paths are therefore taken from the Liberty and the SPEF (`atlimitarcs paths`), never from an SDF. The mapped netlist and the SDF at tt_027C_1v80 are committed in `designs/samples/` and compared with the ones just built by signoff's rebuilt check.

## Tools and packages

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`), Yosys | reading the written Liberty in the tests |
| Icarus Verilog (`iverilog`, `vvp`) | evaluating the hand-written Verilog models |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models, `libs.tech/combined/spinit` and the hd library header |

The Python dependencies are sympy and liberty-parser, pytest and psutil for the tests, and dask and distributed for `--scheduler` (the package's `dask` extra, `pip install -e '.[dask]'`), all from PyPI. The Makefile installs the extra, so the Dask tests run in `make check` and fail when Dask is missing. The least-squares fit of the driver model is written out in Python and needs no numpy.

## Running on a Dask cluster

`lib`, `limits`, `verify`, `centres`, `study`, `compare --models binned` and `paths` take `--scheduler tcp://HOST:8786` in place of `--jobs`. The command then looks up the cache on its own machine as before and hands every deck that the cache lacks to the scheduler as one task, and the workers run those decks with ngspice. Only the machine that runs the command reads and writes the cache. The workers need the same clone with its `.venv` (the task is the package's own function), the same ngspice, and the kit at the same path, because the decks name the kit's model files by their full paths. A worker whose ngspice version line or whose copy of an included file differs from the command's machine stops the run with one line that names the worker.

Keep the clone, `PDK_ROOT` and `ATLIMITARCS_CACHE` at the same paths on every machine. With the cache in a shared folder, a command started on any of the machines reuses what the others simulated. On the scheduler's machine:

```
.venv/bin/dask scheduler --port 8786
```

On each worker machine, from the top of the clone, with N worker processes (at most one per core):

```
PDK_ROOT=$HOME/pdk .venv/bin/dask worker tcp://HOST:8786 --nthreads 1 --nworkers N
```

`--nthreads 1` makes each worker process run one ngspice at a time, the count that a local `--jobs` gives. Then, on any of the machines:

```
PDK_ROOT=$HOME/pdk ATLIMITARCS_CACHE=/shared/atlimitarcs-cache .venv/bin/atlimitarcs lib --scheduler tcp://HOST:8786
```

A worker that dies loses only the deck that it was running, which the scheduler runs again on another worker. A scheduler that does not answer within 5 s, an address where nothing listens and a scheduler without workers each stop the command with one line and exit status 1 before any simulation. The design, the retry counts and the scaling run are in `doc/dask.rst`.

## Sign-off

The project needs the machine's `signoff` command, which simulates the cells again and judges the libraries (`signoff run signoff/atlimitarcs.toml` for the own library, `signoff run signoff/kitref.toml` for the kit reference library). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, so the library is not signed off and no release is cut while that list holds a row. `make check` prints the pending list after the sign-off and fails when the sign-off fails.

## Run reports

A run of `atlimitarcs lib` prints, for every arc, the final index size, the number of refinement rounds, the transients its tables need and its worst midpoint error as a share of the arc bound (5% or 2 ps), then one line with the wall time, the time spent in ngspice, the decks, the transients and the cache hits. Results are cached per measured point in `build/cache/` (or `$ATLIMITARCS_CACHE`), so a second run simulates only what changed. Each entry keeps a SHA-256 digest of its value. An entry that is not UTF-8 text, does not parse, or whose value no longer matches its digest is deleted and run again, and so is an entry written before the digest was kept.
