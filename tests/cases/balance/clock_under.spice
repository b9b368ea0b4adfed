* balance case: whole wire equal, clock charge Y 1.0 fF against Y_N 0.9505 fF (4.95 %)
.subckt umt_case A A_N PC VGND Y Y_N
C0 Y VGND 0.67525f
C1 Y Y_N 0.1f
C2 PC Y 0.2f
C3 Y_N VGND 0.6505f
C4 PC Y_N 0.22475f
.ends umt_case
