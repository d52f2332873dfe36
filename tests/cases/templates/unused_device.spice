* katrace test case: a template that leaves a twin device unused
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w={twin:X0}
.ends
