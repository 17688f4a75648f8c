* a single pass device leaves mid floating while S is low, and mid drives the inverter
.subckt floating_gate_node D S VGND VNB VPB VPWR Y
X0 mid S D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
