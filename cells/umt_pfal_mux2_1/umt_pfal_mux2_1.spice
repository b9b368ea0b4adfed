* umt_pfal_mux2_1 source subcircuit
* PFAL 2:1 mux, Y = S ? A1 : A0. Each tree has an S branch and an S_N branch,
* each a select device in series with a data device.
.subckt umt_pfal_mux2_1 A0 A0_N A1 A1_N PC S S_N VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 Y_N A1_N n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 n3 S PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 n1 S PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 Y_N A0_N n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 n4 S_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 n2 S_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 Y A0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* recovery diodes, which let each output follow PC down to an nMOS threshold
XMR1 Y Y PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMR2 Y_N Y_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
