* balance case: continuation lines, scale suffixes and a self capacitor
.subckt umt_case A PC VGND
+ Y Y_N
C0 Y VGND 0.25f
C1 Y
+ PC 250a
C2 Y_N VGND 0.0005p
C3 Y Y 1f
C4 Y_N PC 0.3fF
.ends umt_case
