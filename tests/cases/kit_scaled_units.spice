* inv_1 devices in the kit's scaled form
.subckt kit_scaled_units A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1.69e+11p pd=1.82e+06u as=1.69e+11p ps=1.82e+06u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
