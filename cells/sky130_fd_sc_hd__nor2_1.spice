* katrace template of sky130_fd_sc_hd__nor2_1
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
XMP0  sp  A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X0}
XMP1  Y   B sp   VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X3}
XMN0  Y   A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X1}
XMN1  Y   B VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X2}
.ends
