* ala_a21oi_1: AND into NOR, Y = !((A1&A2)|B1)
* in the stacks of two, the n devices are 1.5 times and the p devices twice the single width
* B1's n device is widened to 1.5 um so that it holds Y low while A1 rises and the charge left on n1 spills onto Y
* n1 is an uncontacted strip 0.21 um long between two gates, half of it to each device
.subckt ala_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
X1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
