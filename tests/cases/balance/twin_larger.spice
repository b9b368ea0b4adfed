* balance case: the just-past case with Y and Y_N exchanged, so Y_N is larger
.subckt umt_case A A_N PC VGND VNB VPB VPWR Y Y_N
C0 Y_N VGND 6e-16
C1 PC Y_N 3e-16
C2 Y_N Y 1e-16
C3 Y VGND 8.495e-16
.ends umt_case
