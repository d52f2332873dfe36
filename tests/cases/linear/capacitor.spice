* katrace test case: a 2 fF capacitor on the input, a resistor holding the output
.subckt linear_capacitor A VGND VNB VPB VPWR Y
C1 A VGND 2f
R1 Y VGND 1k
.ends
