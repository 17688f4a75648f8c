* inverter whose n width is written 1u, which the reader takes as 1e-06 um as it takes w=650000u as 0.65 um
.subckt width_in_metres A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
