* the second stage's gate net reaches nothing but a capacitor
.subckt gate_tied_to_nothing A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
C0 mid open_gate 1f
X2 X open_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X open_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
