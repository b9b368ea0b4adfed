* balance case: PC couples to A and not to A_N
.subckt umt_case A A_N PC VGND Y Y_N
C0 PC A 0.05f
C1 A_N VGND 0.05f
C2 Y VGND 0.8f
C3 Y_N VGND 0.8f
.ends umt_case
