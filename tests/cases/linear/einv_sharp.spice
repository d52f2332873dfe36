* katrace test case: a switch three-state inverter whose enable switches turn at TE's 50%, 3 fF on Z
.subckt linear_einv A TE VGND VNB VPB VPWR Z
S1 VPWR p    TE VGND on
S2 p    Z    VGND A  up
S3 Z    n    A  VGND down
S4 n    VGND TE VGND on
C1 Z    VGND 3f
.model up   sw vt=-0.6 vh=0.05 ron=1k roff=1e15
.model down sw vt=1.2  vh=0.05 ron=1k roff=1e15
.model on   sw vt=0.9  vh=0    ron=1k roff=1e15
.ends
