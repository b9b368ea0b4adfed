* umt_pfal_and2_1 source subcircuit
* PFAL AND, Y = A & B. The Y tree has A and B in series from PC, the Y_N tree
* A_N and B_N in parallel from PC.
.subckt umt_pfal_and2_1 A A_N B B_N PC VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 n1 A PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 Y_N A_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 Y_N B_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* recovery diodes, which let each output follow PC down to an nMOS threshold
XMR1 Y Y PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMR2 Y_N Y_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
