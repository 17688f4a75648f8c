* eleven-input NOR, Y = !(I0 | I1 | ... | I10)
.subckt nor11 I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 VGND VNB VPB VPWR Y
XN0 Y I0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y I4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y I5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y I6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 Y I7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 Y I8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 Y I9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 Y I10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p0 I0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 p1 I1 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 p2 I2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP3 p3 I3 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP4 p4 I4 p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP5 p5 I5 p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP6 p6 I6 p5 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP7 p7 I7 p6 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP8 p8 I8 p7 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP9 p9 I9 p8 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP10 Y I10 p9 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
