* inverter sized by .param values from an included file, with continuation lines and inline comments
.include sizes.param
.param lmin=0.15
.subckt param_include A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} ; n width from the include
+ l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=wp $ p width from the include
+ l={lmin}
+ m=2
.ends
.end
this line follows .end and is never read
