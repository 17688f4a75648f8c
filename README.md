# AtLimitArcs

AtLimitArcs characterises standard cells of the sky130 kit from their transistors. It reads a SPICE subcircuit, finds the cell's function and every timing arc with its sense and side states, confirms each finding in ngspice, measures NLDM delay and slew tables with midpoint refinement and the input pin capacitances, and writes one Liberty library per corner. Every number in a library comes from this project's own ngspice runs on the kit's device models.

The findings of the design review, each with the test or run that covers it, are in `doc/design_review.rst`.

## Commands

| command | what it does |
|---|---|
| `make lib` | characterises the own cells (`cells/`) at the built corners and writes `build/lib/CORNER/atlimitarcs__CORNER.lib` |
| `make check` | runs the tests, rebuilds every library from an empty cache and runs the sign-off |
| `atlimitarcs arcs FILE [--cell NAME] [--expect VERILOG]` | prints each output's function and three_state and each arc's sense and side states; with `--expect` it exits 1 and prints "function differs" when the Verilog model disagrees |
| `atlimitarcs lib [--cells A,B] [--corners X,Y] [--jobs N]` | characterises the named cells and corners and assembles the libraries; other cells' results in `build/cells/CORNER/` are kept, so one cell can be rebuilt alone |

The test command is `make check`. CI runs it through `.ci/run`, which first checks that the tools below are present, makes a virtual environment in `.venv` and installs the package with its test dependencies.

The corners come from `signoff/atlimitarcs.limits.toml`, the specification's locked file. This release builds tt_027C_1v80 and ss_125C_1v60 for ala_inv_1, ala_inv_4 and ala_nand3_1. Every cell, corner, figure and fault of the design that is not built yet is a row of `signoff/pending`.

## Tools and packages

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`), Yosys | reading the written Liberty in the tests |
| Icarus Verilog (`iverilog`, `vvp`) | evaluating the hand-written Verilog models |
| `signoff` | the project's sign-off |
| the sky130A kit in `$PDK_ROOT` | device models, `libs.tech/combined/spinit` and the hd library header |

The Python dependencies are sympy and liberty-parser, and pytest for the tests, all from PyPI. The least-squares fit of the driver model will add numpy. The architecture also names Dask for a distributed scheduler. That option is not built yet, so Dask is not installed and was not looked up.

## Sign-off

The project needs the machine's `signoff` command, which simulates the cells again and judges the libraries (`signoff run signoff/atlimitarcs.toml`). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, so the library is not signed off and no release is cut while that list holds a row. `make check` prints the pending list after the sign-off and fails when the sign-off fails.

## Run reports

A run of `atlimitarcs lib` prints, for every arc, the final index size, the number of refinement rounds, the transients its tables need and its worst midpoint error as a share of the arc bound (5% or 2 ps), then one line with the wall time, the time spent in ngspice, the decks, the transients and the cache hits. Results are cached per measured point in `build/cache/` (or `$ATLIMITARCS_CACHE`), so a second run simulates only what changed.
