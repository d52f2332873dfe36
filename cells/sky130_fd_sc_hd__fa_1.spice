* katrace template of sky130_fd_sc_hd__fa_1
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry stage, cb is the inverted carry
X0   VGND  A    nc1   VNB sky130_fd_pr__nfet_01v8     w={twin:X0}
X1   VGND  B    nc2   VNB sky130_fd_pr__nfet_01v8     w={twin:X1}
X12  nc2   A    VGND  VNB sky130_fd_pr__nfet_01v8     w={twin:X12}
X17  cb    CIN  nc2   VNB sky130_fd_pr__nfet_01v8     w={twin:X17}
X26  nc1   B    cb    VNB sky130_fd_pr__nfet_01v8     w={twin:X26}
X3   pc1   B    cb    VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X3}
X4   pc2   A    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X4}
X6   cb    CIN  pc2   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X6}
X9   VPWR  B    pc2   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X9}
X23  VPWR  A    pc1   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X23}

* sum stage, sb is the inverted sum
X11  VGND  A    ns1   VNB sky130_fd_pr__nfet_01v8     w={twin:X11}
X13  VGND  B    ns1   VNB sky130_fd_pr__nfet_01v8     w={twin:X13}
X15  ns1   CIN  VGND  VNB sky130_fd_pr__nfet_01v8     w={twin:X15}
X16  ns1   cb   sb    VNB sky130_fd_pr__nfet_01v8     w={twin:X16}
X18  ns2   B    ns3   VNB sky130_fd_pr__nfet_01v8     w={twin:X18}
X22  ns3   A    VGND  VNB sky130_fd_pr__nfet_01v8     w={twin:X22}
X27  sb    CIN  ns2   VNB sky130_fd_pr__nfet_01v8     w={twin:X27}
X2   ps3   A    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X2}
X5   VPWR  A    ps1   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X5}
X7   ps1   CIN  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X7}
X8   sb    CIN  ps2   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X8}
X10  ps2   B    ps3   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X10}
X19  ps1   cb   sb    VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X19}
X21  VPWR  B    ps1   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X21}

* output inverters
X20  VGND  sb   SUM   VNB sky130_fd_pr__nfet_01v8     w={twin:X20}
X24  COUT  cb   VGND  VNB sky130_fd_pr__nfet_01v8     w={twin:X24}
X14  VPWR  sb   SUM   VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X14}
X25  COUT  cb   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w={twin:X25}
.ends
