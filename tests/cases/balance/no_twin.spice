* balance case: no capacitor touches Y_N
.subckt umt_case A PC VGND Y Y_N
C0 Y VGND 6e-16
C1 PC Y 3e-16
.ends umt_case
