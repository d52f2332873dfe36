* katrace template of sky130_fd_sc_hd__a22oi_1
.subckt sky130_fd_sc_hd__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMP0  sp  A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X2}
XMP1  sp  A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X1}
XMP2  Y   B1 sp   VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X7}
XMP3  Y   B2 sp   VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X5}
XMN0  Y   A1 sa   VNB sky130_fd_pr__nfet_01v8      w={twin:X6}
XMN1  sa  A2 VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X3}
XMN2  Y   B1 sb   VNB sky130_fd_pr__nfet_01v8      w={twin:X0}
XMN3  sb  B2 VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X4}
.ends
