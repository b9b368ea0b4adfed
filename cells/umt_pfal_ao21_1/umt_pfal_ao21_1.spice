* umt_pfal_ao21_1 source subcircuit
* PFAL AND-OR, Y = (A1 & A2) | B1. The Y tree has A1 and A2 in series from PC
* beside B1; the Y_N tree has B1_N from PC to n2, then A1_N and A2_N in
* parallel from n2 to Y_N, so each output has two tree drains.
.subckt umt_pfal_ao21_1 A1 A1_N A2 A2_N B1 B1_N PC VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 n1 A1 PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 Y B1 PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 n2 B1_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 Y_N A1_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 Y_N A2_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* recovery diodes, which let each output follow PC down to an nMOS threshold
XMR1 Y Y PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMR2 Y_N Y_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
