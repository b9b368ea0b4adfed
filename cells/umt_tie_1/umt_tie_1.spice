* umt_tie_1 source subcircuit
* Tie: HI is pulled up by a pMOS whose gate LO holds, and LO pulled down by an nMOS whose gate HI holds.
.subckt umt_tie_1 HI LO VGND VNB VPB VPWR
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
