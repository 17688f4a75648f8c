* ÿþ not text
.subckt sky130_fd_pr__nfet_nokit d g s b
.ends
