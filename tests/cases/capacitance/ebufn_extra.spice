* ala_ebufn_1 devices with 10 fF added at Z
.subckt ebufn_extra A TE_B VGND VNB VPB VPWR Z
* data and enable inverters
X0 A_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 A_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
X4 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
X5 Z A_b n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
X6 p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
X7 Z A_b p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
Cextra Z VGND 10f
.ends
