* ring of three inverting stages (a NAND2 enabled by EN and two inverters), oscillating while EN is high
.subckt ring_oscillator EN VGND VNB VPB VPWR Y
X0 n1 EN stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 stack Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X3 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X4 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
