* balance case: PC to A 0.1 fF, PC to A_N 0.09505 fF (4.95 %)
.subckt umt_case A A_N PC VGND Y Y_N
C0 PC A 0.1f
C1 PC A_N 0.09505f
C2 Y VGND 0.8f
C3 Y_N VGND 0.8f
.ends umt_case
