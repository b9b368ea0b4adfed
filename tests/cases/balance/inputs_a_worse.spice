* balance case: pair A 10 % apart by 1 aF, pair B 2 % apart by 4 aF
.subckt umt_case A A_N B B_N PC VGND Y Y_N
C0 PC A 0.01f
C1 PC A_N 0.009f
C2 PC B 0.2f
C3 B_N PC 0.196f
.ends umt_case
