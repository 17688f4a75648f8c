* Z = A while E is high; with E low, A low still pulls Z down and A high leaves it floating
.subckt split_arc A E VGND VNB VPB VPWR Z
X0 A_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 A_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 E_b E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 E_b E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 Z A_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 p1 A_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6 Z E_b p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
