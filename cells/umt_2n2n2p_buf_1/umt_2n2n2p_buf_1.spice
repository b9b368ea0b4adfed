* umt_2n2n2p_buf_1 source subcircuit
* 2N-2N2P buffer: cross-coupled pull-ups on PC, and from each output to VGND an input nMOS beside a latch nMOS.
.subckt umt_2n2n2p_buf_1 A A_N PC VGND VNB VPB VPWR Y Y_N
XMP1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP2 Y_N Y PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMN1 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 Y A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
