* balance case: a capacitor whose value is not a number
.subckt umt_case A PC VGND Y Y_N
C0 Y VGND 6e-16
C1 Y_N VGND six
.ends umt_case
