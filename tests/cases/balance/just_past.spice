* balance case: Y 1.0 fF, Y_N 0.9495 fF, 5.05 % apart
.subckt umt_case A A_N PC VGND VNB VPB VPWR Y Y_N
X0 Y A PC VNB sky130_fd_pr__nfet_01v8 ad=0.1586 pd=1.13 as=0.2028 ps=1.82 w=0.52 l=0.15
X1 Y_N A_N PC VNB sky130_fd_pr__nfet_01v8 ad=0.1586 pd=1.13 as=0.2028 ps=1.82 w=0.52 l=0.15
C0 Y VGND 6e-16
C1 PC Y 3e-16
C2 Y Y_N 1e-16
C3 Y_N VGND 8.495e-16
C4 A PC 5e-17
.ends umt_case
