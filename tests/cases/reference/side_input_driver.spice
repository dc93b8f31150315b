* Linear stand-in with a side input B, for the deck tests: 1 kohm from A to X, B loaded by 1 fF.
.subckt rside A B VGND VNB VPB VPWR X
R1 A X 1k
C1 B VGND 1f
.ends rside
