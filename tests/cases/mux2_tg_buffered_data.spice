* mux2 from transmission gates fed by inverted data, X = (A0&!S) | (A1&S)
.subckt mux2_tg_buffered_data A0 A1 S VGND VNB VPB VPWR X
* data and select inverters
X0 A0_b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 A0_b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 A1_b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 A1_b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 S_b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 S_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A0_b passes while S is low, A1_b while S is high
X6 A0_b S_b mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 A0_b S mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 A1_b S mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 A1_b S_b mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
X10 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
