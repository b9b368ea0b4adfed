* balance case: no power clock among the ports or the capacitors
.subckt umt_case A A_N VGND Y Y_N
C0 Y VGND 0.8f
C1 Y_N VGND 0.8f
C2 A VGND 0.05f
C3 A_N VGND 0.05f
.ends umt_case
