* static latch, D written through a transmission gate into two cross-coupled inverters, storage while EN is low
.subckt latch_pass_gate D EN VGND VNB VPB VPWR Q
* data and enable inverters
X0 d_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 d_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 en_b EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 en_b EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* write gate, open while EN is high
X4 d_b EN store VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 d_b en_b store VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* cross-coupled pair, the keeper is long so that a write overpowers it
X6 store_b store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 store_b store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 store store_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
X9 store store_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
* output inverter, Q = D while EN is high
X10 Q store VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Q store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
