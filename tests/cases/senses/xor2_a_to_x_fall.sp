* hd xor2_1 A to X, output falling, B held at @B_LEVEL@, at 79.37 ps into 18.03 fF and 12.64 fF
.include header.spice
.include @NETLIST@

* B = 0 passes A, so A falls; B = 1 inverts it, so A rises
.param b_level=@B_LEVEL@
.param slew=79.37p
.param a_start={1.44*(1-b_level)} a_end={1.44*b_level}

Vpwr vpwr 0 1.44
Vgnd vgnd 0 0
Vb b 0 {1.44*b_level}

* linear ramp from 50 ps, full swing in slew/0.6
Va a 0 PWL(0 {a_start} 50p {a_start} {50p+slew/0.6} {a_end})

* the positive table's grid load on x1, the negative table's on x2
X1 a b vgnd vgnd vpwr vpwr x1 sky130_fd_sc_hd__xor2_1
C1 x1 0 18.03f
X2 a b vgnd vgnd vpwr vpwr x2 sky130_fd_sc_hd__xor2_1
C2 x2 0 12.64f

.tran 1p 4n 0 1p

* input 50% to output 50%, and output 80% to 20%
.meas tran delay_1 trig v(a) val=0.72 cross=1 targ v(x1) val=0.72 fall=1
.meas tran transition_1 trig v(x1) val=1.152 fall=1 targ v(x1) val=0.288 fall=1
.meas tran delay_2 trig v(a) val=0.72 cross=1 targ v(x2) val=0.72 fall=1
.meas tran transition_2 trig v(x2) val=1.152 fall=1 targ v(x2) val=0.288 fall=1
.end
