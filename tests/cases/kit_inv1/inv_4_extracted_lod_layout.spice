* sky130_fd_sc_hd__inv_4 extracted by Magic (tests/fixtures copy), sa and sb of each finger measured on the kit's layout (0.26 um end diffusion, 0.27 um between gates), sd that gap
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=0.26 sb=1.52 sd=0.27
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=1.1 sd=0.27
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=1.52 sd=0.27
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=1.1 sd=0.27
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=1.1 sd=0.27
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=1.52 sd=0.27
X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.26 sb=1.52 sd=0.27
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=1.1 sd=0.27
Cw0 A VGND 8.83e-17
Cw1 A VNB 3.1713e-16
Cw2 A VPB 1.4198e-16
Cw3 A VPWR 1.0792e-16
Cw4 A Y 3.5989e-16
Cw5 VGND VNB 3.2448e-16
Cw6 VGND VPB 6.67e-18
Cw7 VGND VPWR 5.009e-17
Cw8 VGND Y 2.6279e-16
Cw9 VNB VPB 5.1617e-16
Cw10 VNB VPWR 2.885e-16
Cw11 VNB Y 8.495e-17
Cw12 VPB VPWR 7.324e-17
Cw13 VPB Y 1.59e-17
Cw14 VPWR Y 3.6198e-16
.ends sky130_fd_sc_hd__inv_4
