* ideal RC of 1 ns: 10 kohm into 100 fF
.subckt rc A VGND VNB VPB VPWR Y
R1 A Y 10k
C1 Y VGND 100f
.ends
