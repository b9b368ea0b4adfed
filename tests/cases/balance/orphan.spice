* balance case: a continuation line with nothing before it to continue
+ C0 Y VGND 6e-16
.subckt umt_case Y Y_N VGND
C1 Y_N VGND 6e-16
.ends umt_case
