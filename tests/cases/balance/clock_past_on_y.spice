* balance case: the clock-charge case with Y and Y_N exchanged, so PC couples more to Y
.subckt umt_case A A_N PC VGND Y Y_N
C0 Y_N VGND 0.67475f
C1 Y_N Y 0.1f
C2 PC Y_N 0.2f
C3 Y VGND 0.6495f
C4 PC Y 0.22525f
.ends umt_case
