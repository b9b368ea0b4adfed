* balance case: an input with no complement rail among the ports
.subckt umt_case A PC VGND Y Y_N
C0 PC A 0.05f
C1 Y VGND 0.8f
C2 Y_N VGND 0.8f
.ends umt_case
