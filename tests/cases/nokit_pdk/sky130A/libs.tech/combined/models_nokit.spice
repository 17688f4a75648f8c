* an nfet, a 5-terminal nfet, a wrapped nfet and a capacitor built on an nmos model
.include "nested_nokit.spice"

.subckt sky130_fd_pr__nfet_nokit d g s b mult=1
.param l=1 w=1
Msky130_fd_pr__nfet_nokit d g s b nokit_nmos l={l} w={w}
.model nokit_nmos.0 nmos level=54
.ends sky130_fd_pr__nfet_nokit

.subckt sky130_fd_pr__nfet_nokit_iso d g s b sub mult=1
Mmain d g s b nokit_nmos_iso
.model nokit_nmos_iso.0 nmos level=54
.ends sky130_fd_pr__nfet_nokit_iso

.subckt sky130_fd_pr__nfet_nokit_wrapped d g s b mult=1
+ l=1 w=1
rdrain d d1 r=10
Xbase d1 g s b sky130_fd_pr__nfet_nokit l={l} w={w}
.ends sky130_fd_pr__nfet_nokit_wrapped

.subckt sky130_fd_pr__cap_nokit c0 c1 s b
Mcap c0 c1 s b nokit_cap_nmos
.model nokit_cap_nmos.0 nmos level=54
.ends sky130_fd_pr__cap_nokit
