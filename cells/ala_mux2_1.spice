* ala_mux2_1: two-input multiplexer, X = (A0&!S)|(A1&S)
* transmission gates pass A0 or A1 to mid, and two inverters restore mid to X
.subckt ala_mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 S_b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 S_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* A0 passes while S is low, A1 while S is high
X2 A0 S_b mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 A0 S mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
X4 A1 S mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 A1 S_b mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* restoring inverters
X6 mid_b mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 mid_b mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
X8 X mid_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 X mid_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
