* a21oi with its pins listed out of order, Y = !((A1&A2) | B1)
.subckt a21oi_like B1 Y VPWR A2 VGND A1 VNB VPB
X0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X4 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
