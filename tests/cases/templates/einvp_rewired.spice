* katrace test case: the einvp_1 template with XP1 moved from VPWR to Z
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
* enable inverter
XP0  teb  TE   VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X2}
XN0  teb  TE   VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X5}

* output stacks, enable device at the rail
XP1  pz   teb  Z    VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X4}
XP2  Z    A    pz   VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X0}
XN1  nz   TE   VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X1}
XN2  Z    A    nz   VNB sky130_fd_pr__nfet_01v8      w={twin:X3}
.ends
