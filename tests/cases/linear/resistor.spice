* katrace test case: 1 Mohm from VPWR to VGND, no other path
.subckt linear_resistor A VGND VNB VPB VPWR Y
R1 VPWR VGND 1meg
R2 Y VGND 1k
.ends
