* a pfet whose pins run onto a continuation line, in upper case
.SUBCKT SKY130_FD_PR__PFET_NOKIT_HVT d g
* comment between the header lines
+ s b mult=1
M1 d g s b nokit_pmos
.MODEL nokit_pmos.0 PMOS level=54
.ENDS
