* umt_pfal_buf_1 source subcircuit
* PFAL buffer: cross-coupled latch with pull-up sources on PC, nMOS trees from PC to the outputs.
.subckt umt_pfal_buf_1 A A_N PC VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 Y A PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Y_N A_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* recovery diodes, which let each output follow PC down to an nMOS threshold
XMR1 Y Y PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMR2 Y_N Y_N PC VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
