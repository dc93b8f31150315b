* A buf_8 subcircuit that is not the extracted one: one output device fewer.
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
X0 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X10 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends sky130_fd_sc_hd__buf_8
