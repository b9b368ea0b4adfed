* balance case: a resistive extraction, whose split nets this reading cannot sum
.subckt umt_case A PC VGND Y Y_N
R0 Y Y__1 12.5
C0 Y VGND 6e-16
C1 Y_N VGND 6e-16
C2 Y__1 VGND 1e-16
.ends umt_case
