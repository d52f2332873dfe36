* katrace test case: a switch-level positive-edge flop whose supply draws only into capacitors
.subckt linear_flop CLK D VGND VNB VPB VPWR Q
* clock node, charged as CLK falls
S1  VPWR ck   VGND CLK  low
S2  ck   VGND CLK  VGND high
C1  ck   VGND 1f

* data node, charged as D falls
S3  VPWR db   VGND D    low
S4  db   VGND D    VGND high
C2  db   VGND 1.5f

* master, open while CLK is low
S5  VPWR m0   D    VGND high
S6  m0   m    VGND CLK  low
S7  m    m1   VGND D    low
S8  m1   VGND VGND CLK  low
C3  m    VGND 2f

* slave, open while CLK is high
S9  VPWR s0   m    VGND high
S10 s0   s1   CLK  VGND high
S11 s1   s2   VGND m    low
S12 s2   VGND CLK  VGND high
C4  s1   VGND 3f

* output
S13 VPWR Q    s1   VGND high
S14 Q    VGND VGND s1   low
C5  Q    VGND 4f

* leakage, 180 nW in every state and 90 nW more while CLK is high
R1  VPWR VGND 18meg
S15 VPWR VGND CLK  VGND leak

.model high sw vt=1.2  vh=0.05 ron=1k   roff=1e15
.model low  sw vt=-0.6 vh=0.05 ron=1k   roff=1e15
.model leak sw vt=1.2  vh=0.05 ron=36meg roff=1e15
.ends
