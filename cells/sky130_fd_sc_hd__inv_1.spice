* katrace template of sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN0  Y A VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X0}
XMP0  Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X1}
.ends
