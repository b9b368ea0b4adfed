* umt_ecrl_buf_1 source subcircuit
* ECRL buffer: cross-coupled pull-ups on PC, and an input nMOS from each output to VGND.
.subckt umt_ecrl_buf_1 A A_N PC VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
