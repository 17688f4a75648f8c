* inverter whose pull-up names a model that is not a MOSFET of the kit
.subckt unknown_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__res_generic_po w=1.0 l=0.15
.ends
