* katrace test case: switches pull Y to VPWR or VGND, 3 fF inside the cell on Y
.subckt linear_switch A VGND VNB VPB VPWR Y
S1 VPWR Y VGND A up
S2 Y VGND A VGND down
C1 Y VGND 3f
.model up   sw vt=-0.6 vh=0.05 ron=1k roff=1e15
.model down sw vt=1.2  vh=0.05 ron=1k roff=1e15
.ends
