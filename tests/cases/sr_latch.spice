* cross-coupled NAND latch, storage
.subckt sr_latch S_B R_B VGND VNB VPB VPWR Q Q_B
X0 Q S_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 Q_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X3 Q Q_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X4 Q_B R_B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Q_B R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X7 Q_B Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
