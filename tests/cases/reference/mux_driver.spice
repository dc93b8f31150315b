* Linear stand-in with the ports of mux2_1, for the deck tests: 1 kohm from A0 to X, A1 and S loaded by 1 fF.
.subckt rmux A0 A1 S VGND VNB VPB VPWR X
R1 A0 X 1k
C1 A1 VGND 1f
C2 S VGND 1f
.ends rmux
