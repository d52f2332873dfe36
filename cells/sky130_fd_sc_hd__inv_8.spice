* katrace template of sky130_fd_sc_hd__inv_8
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
XMN0  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X0}
XMP0  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X1}
XMN1  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X2}
XMN2  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X3}
XMP1  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X4}
XMP2  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X5}
XMP3  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X6}
XMP4  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X7}
XMP5  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X8}
XMP6  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X9}
XMN3  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X10}
XMN4  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X11}
XMN5  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X12}
XMN6  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X13}
XMN7  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X14}
XMP7  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X15}
.ends
