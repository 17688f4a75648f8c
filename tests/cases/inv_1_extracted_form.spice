* inv_1 devices in bare micrometres with wiring capacitance lines, in the form that an extraction writes
* the capacitor values are placeholders

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 4.768e-17
Cw1 Y VGND 6.1e-17
Cw2 VPWR A 3.2e-17
Cw3 VPWR Y 0.0514f
Cw4 A Y 2.09e-17
C5 VPB VNB 0.192f
.ends
