* katrace template of sky130_fd_sc_hd__nand2_1
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
XMP0  Y   A VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X0}
XMP1  Y   B VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X1}
XMN0  Y   A sn   VNB sky130_fd_pr__nfet_01v8      w={twin:X3}
XMN1  sn  B VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X2}
.ends
