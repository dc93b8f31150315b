* Linear stand-in driver for the reference deck tests: 1 kohm from A to X.
.subckt rdriver A VGND VNB VPB VPWR X
R1 A X 1k
.ends rdriver
