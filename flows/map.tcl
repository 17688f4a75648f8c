set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set liberty $::env(MAP_LIBERTY)
set techmap $::env(MAP_TECHMAP)
set netlist $::env(MAP_NETLIST)
set gates $::env(MAP_GATES)

# generic gates
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc

# a bus with two drivers stops synth's first opt pass unless its drivers are tri-state buffers already
yosys tribuf
yosys synth -top $top
yosys abc -g $gates

# library cells
yosys read_liberty -lib $liberty
yosys techmap -map $techmap

# the techmap gives every tri-state buffer an inverter of its own; one for each enable net is enough
yosys opt_merge -share_all
yosys opt_clean
yosys hierarchy -check -top $top
yosys select -assert-none t:\$*
yosys stat
yosys write_verilog -noattr $netlist
yosys design -reset

# proof against the design, with each bus turned into plain logic on both sides
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys tribuf -formal
yosys chformal -assert -assert2assume
yosys rename $top gold
yosys design -stash gold

# cell models from the library's functions; the kit's clock gates have none and are left out
yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys flatten
yosys tribuf -formal
yosys chformal -assert -remove
yosys rename $top gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -set-assumes
yosys equiv_induct -set-assumes
yosys equiv_status -assert
