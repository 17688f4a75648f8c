* transmission-gate mux whose output X is restored, but whose data pin A1 also reaches X through
* a pass device, so the input pin would see the output's load
.subckt mux2_tg_unbuffered_output A0 A1 S VGND VNB VPB VPWR X
X0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 m A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6 X S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
