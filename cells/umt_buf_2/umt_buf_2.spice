* umt_buf_2 source subcircuit
* Static buffer: an input inverter sized as umt_inv_1, and an output stage of two such inverters in parallel.
.subckt umt_buf_2 A VGND VNB VPB VPWR X
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
