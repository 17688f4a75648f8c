* mux2 from transmission gates with the data pins on their channels, X = (A0&!S) | (A1&S)
.subckt mux2_tg_data_on_channels A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 S_b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 S_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A0 passes while S is low, A1 while S is high
X2 A0 S_b mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 A0 S mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 A1 S mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 A1 S_b mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output buffer
X6 mid_b mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 mid_b mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 X mid_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 X mid_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
