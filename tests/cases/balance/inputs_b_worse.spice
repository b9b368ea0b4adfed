* balance case: pair A 2 % apart by 4 aF, pair B 10 % apart by 1 aF
.subckt umt_case A A_N B B_N PC VGND Y Y_N
C0 PC A 0.2f
C1 A_N PC 0.196f
C2 PC B 0.01f
C3 PC B_N 0.009f
.ends umt_case
