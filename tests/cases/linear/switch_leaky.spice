* katrace test case: the switch case with 1 Mohm from VPWR to VGND
.subckt linear_switch_leaky A VGND VNB VPB VPWR Y
S1 VPWR Y VGND A up
S2 Y VGND A VGND down
C1 Y VGND 3f
R1 VPWR VGND 1meg
.model up   sw vt=-0.6 vh=0.05 ron=1k roff=1e15
.model down sw vt=1.2  vh=0.05 ron=1k roff=1e15
.ends
