* katrace template of sky130_fd_sc_hd__dfxtp_1
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
* clock buffers, clkn is the inverted clock and clki the clock again
X18  clkn  CLK   VGND  VNB sky130_fd_pr__nfet_01v8          w={twin:X18}
X19  clkn  CLK   VPWR  VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X19}
X16  VGND  clkn  clki  VNB sky130_fd_pr__nfet_01v8          w={twin:X16}
X20  VPWR  clkn  clki  VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X20}

* data inverter
X5   VPWR  D     db    VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X5}
X21  VGND  D     db    VNB sky130_fd_pr__nfet_01v8          w={twin:X21}

* master pass gate, open while CLK is low
X4   db    clki  m1    VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X4}
X17  db    clkn  m1    VNB sky130_fd_pr__special_nfet_01v8  w={twin:X17}

* master inverter and its clocked feedback
X6   VPWR  m1    m2    VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X6}
X7   VGND  m1    m2    VNB sky130_fd_pr__nfet_01v8          w={twin:X7}
X10  mfp   m2    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X10}
X2   m1    clkn  mfp   VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X2}
X14  mfn   m2    VGND  VNB sky130_fd_pr__nfet_01v8          w={twin:X14}
X15  m1    clki  mfn   VNB sky130_fd_pr__special_nfet_01v8  w={twin:X15}

* slave pass gate, open while CLK is high
X3   m2    clkn  s1    VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X3}
X13  m2    clki  s1    VNB sky130_fd_pr__special_nfet_01v8  w={twin:X13}

* slave inverter and its clocked feedback
X9   s2    s1    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X9}
X1   s2    s1    VGND  VNB sky130_fd_pr__nfet_01v8          w={twin:X1}
X22  sfp   s2    VPWR  VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X22}
X0   s1    clki  sfp   VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X0}
X8   sfn   s2    VGND  VNB sky130_fd_pr__nfet_01v8          w={twin:X8}
X12  s1    clkn  sfn   VNB sky130_fd_pr__special_nfet_01v8  w={twin:X12}

* output inverter
X11  VPWR  s2    Q     VPB sky130_fd_pr__pfet_01v8_hvt      w={twin:X11}
X23  VGND  s2    Q     VNB sky130_fd_pr__nfet_01v8          w={twin:X23}
.ends
