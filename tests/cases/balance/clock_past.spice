* balance case: whole wire equal, clock charge Y 1.0 fF against Y_N 0.9495 fF (5.05 %), PC couples more to Y_N
.subckt umt_case A A_N PC VGND Y Y_N
C0 Y VGND 0.67475f
C1 Y Y_N 0.1f
C2 PC Y 0.2f
C3 Y_N VGND 0.6495f
C4 PC Y_N 0.22525f
.ends umt_case
