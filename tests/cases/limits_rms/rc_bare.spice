* ideal driver of 10 kohm with no capacitance of its own
.subckt rc_bare A VGND VNB VPB VPWR Y
R1 A Y 10k
.ends
