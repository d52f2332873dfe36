* katrace test case: the mux2_1 template with XNT1 on twin device X11, which XNT0 already takes
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XPS   sb  S   VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X3}
XNS   sb  S   VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X10}

* input inverters
XPA0  a0b A0  VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X6}
XNA0  a0b A0  VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X1}
XPA1  a1b A1  VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X4}
XNA1  a1b A1  VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X5}

* transmission gates, A0 while S is low and A1 while S is high
XPT0  m   S   a0b  VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X0}
XNT0  m   sb  a0b  VNB sky130_fd_pr__nfet_01v8      w={twin:X11}
XPT1  m   sb  a1b  VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X2}
XNT1  m   S   a1b  VNB sky130_fd_pr__nfet_01v8      w={twin:X11}

* output inverter
XPX   X   m   VPWR VPB sky130_fd_pr__pfet_01v8_hvt  w={twin:X8}
XNX   X   m   VGND VNB sky130_fd_pr__nfet_01v8      w={twin:X7}
.ends
