* a NAND2 whose input mid is touched only by X0, a device with drain and source both on mid, so mid has no driver
.subckt gate_on_shorted_device A VGND VNB VPB VPWR Y
X0 mid A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y mid stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
