* balance case: no capacitor between PC and either rail of A
.subckt umt_case A A_N PC VGND Y Y_N
C0 PC VGND 0.5f
C1 A VGND 0.05f
C2 A_N VGND 0.05f
.ends umt_case
