* umt_case_rc: each output charged from PC through 10 kOhm, a case for the energy meter
.subckt umt_case_rc A A_N PC VGND VNB VPB VPWR Y Y_N
R1 PC Y 10k
R2 PC Y_N 10k
.ends
