# Samples of the mapped adder

Both files are generated, not written by hand. `make map` wrote them as `build/map/tt_027C_1v80/adder_bus.v`
(Yosys, `atlimitarcs techmap --cells-dir cells --liberty build/lib/tt_027C_1v80/atlimitarcs__tt_027C_1v80.lib
--out build/map/tt_027C_1v80/techmap.v --map build/map/tt_027C_1v80/adder_bus.v`) and
`build/map/tt_027C_1v80/adder_bus.sdf` (OpenSTA's `write_sdf` through `atlimitarcs sta`, with each unconditional
IOPATH moved ahead of its COND entries), after `make lib`.
The sign-off's rebuilt check compares them with the files that the same commands have just built.
