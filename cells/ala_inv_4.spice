* ala_inv_4: inverter with four times the drive of ala_inv_1, Y = !A
* four fingers: Y on the two inner diffusions, the rail on the two ends and the middle,
* each strip w/nf wide and 0.29 um long
.subckt ala_inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends
