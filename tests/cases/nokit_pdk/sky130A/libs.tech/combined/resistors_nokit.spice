* a resistor and no MOSFET
.subckt sky130_fd_pr__res_nokit r0 r1 b
R0 r0 r1 100
.ends sky130_fd_pr__res_nokit
