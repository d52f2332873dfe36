* katrace template of sky130_fd_sc_hd__inv_4
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
XMN0  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X0}
XMN1  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X1}
XMP0  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X2}
XMN2  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X3}
XMN3  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X4}
XMP1  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X5}
XMP2  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X6}
XMP3  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X7}
.ends
