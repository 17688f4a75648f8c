* buffer whose inner net and output pin are reached through resistors
.subckt resistor_wire A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
R0 mid mid_gate 12.5
X2 out mid_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 out mid_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
R1 out X 8.2
C0 X VGND 1f
.ends
