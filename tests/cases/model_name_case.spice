* inverter whose model names differ from the kit's only in case
.subckt model_name_case A VGND VNB VPB VPWR Y
X0 Y A VGND VNB Sky130_FD_PR__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8_HVT w=1.0 l=0.15
.ends
