* balance case: wire of A 0.2 fF and A_N 0.21 fF, of B and B_N 0.3 fF
.subckt umt_case A A_N B B_N PC VGND Y Y_N
C0 A VGND 0.2f
C1 A_N VGND 0.21f
C2 B VGND 0.3f
C3 B_N VGND 0.3f
C4 Y VGND 0.8f
C5 Y_N VGND 0.8f
.ends umt_case
