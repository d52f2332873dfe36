* katrace test case: a switch NAND whose input A sees 10 fF to VPWR, the only charge it moves
.subckt linear_nand A B VGND VNB VPB VPWR Y
S1 VPWR Y VGND A up
S2 VPWR Y VGND B up
S3 Y    n A VGND down
S4 n    VGND B VGND down
C1 A    VPWR 10f
C2 Y    VGND 3f
.model up   sw vt=-0.6 vh=0.05 ron=1k roff=1e15
.model down sw vt=1.2  vh=0.05 ron=1k roff=1e15
.ends
