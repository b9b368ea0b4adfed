* balance case: Y 1.0 fF, Y_N 0.9505 fF, 4.95 % apart
.subckt umt_case A A_N PC VGND VNB VPB VPWR Y Y_N
X0 Y A PC VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
C0 Y VGND 0.6f
C1 PC Y 0.3f
C2 Y Y_N 0.1f
C3 Y_N VGND 0.8505f
.ends umt_case
