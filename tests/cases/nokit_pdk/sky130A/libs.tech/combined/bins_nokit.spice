* made-up binned devices: a 2 by 2 grid of bins whose fourth bin lacks wmax, a wrapper, an unbinned model
* and a subcircuit that does not hand its own w to its transistor
.option scale=1.0u

.subckt sky130_fd_pr__nfet_bins d g s b mult=1
.param l=1 w=1 nf=1
Mmain d g s b nokit_bins l={l} w={w} nf={nf}
.model nokit_bins.1 nmos level=54 lmin=1.5e-7 lmax=1e-6 wmin=4.2e-7 wmax=1e-6
.model nokit_bins.2 nmos level=54
+ lmin=1e-6 lmax=2e-5 wmin=4.2e-7 wmax=1e-6
.model nokit_bins.3 nmos level=54 lmin=1.5e-7 lmax=1e-6 wmin=1e-6 wmax=1e-5
.model nokit_bins.4 nmos level=54 lmin=1e-6 lmax=2e-5 wmin=1e-6
.ends sky130_fd_pr__nfet_bins

.subckt sky130_fd_pr__pfet_bins_wrapped d g s b mult=1
+ l=0.5 w=2 nf=1
rdrain d d1 r=10
Xcore d1 g s b sky130_fd_pr__pfet_bins_core l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__pfet_bins_wrapped

.subckt sky130_fd_pr__pfet_bins_core d g s b
.param l=1 w=1 nf=1
Mcore d g s b nokit_pbins l={l} w={w} nf={nf}
.model nokit_pbins.1 pmos level=54 lmin=1.5e-7 lmax=1e-6 wmin=4.2e-7 wmax=1e-5
.ends sky130_fd_pr__pfet_bins_core

.subckt sky130_fd_pr__nfet_bins_unbinned d g s b
.param l=1 w=1
Mplain d g s b nokit_plain l={l} w={w}
.model nokit_plain nmos level=54
.ends sky130_fd_pr__nfet_bins_unbinned

.subckt sky130_fd_pr__pfet_bins_doubled d g s b
.param l=1 w=1 nf=1
Xcore d g s b sky130_fd_pr__pfet_bins_core l={l} w={2*w} nf={nf}
.ends sky130_fd_pr__pfet_bins_doubled
