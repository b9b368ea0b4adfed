* balance case: no capacitor between PC and Y_N
.subckt umt_case A A_N PC VGND Y Y_N
C0 Y VGND 0.6f
C1 PC Y 0.2f
C2 Y_N VGND 0.8f
C3 PC A 0.05f
C4 PC A_N 0.05f
.ends umt_case
