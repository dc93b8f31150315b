* hd o21ai_2 B1 to Y, output falling, A1 held at @A1_LEVEL@ and A2 at @A2_LEVEL@, at 223.6 ps into 40.75 fF
.include header.spice
.include @NETLIST@

.param a1_level=@A1_LEVEL@ a2_level=@A2_LEVEL@
.param slew=223.6p

Vpwr vpwr 0 1.44
Vgnd vgnd 0 0
Va1 a1 0 {1.44*a1_level}
Va2 a2 0 {1.44*a2_level}

* linear ramp from 50 ps, full swing in slew/0.6
Vb1 b1 0 PWL(0 0 50p 0 {50p+slew/0.6} 1.44)

X1 a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__o21ai_2
C1 y 0 40.75f

.tran 1p 4n 0 1p

* input 50% to output 50%, and output 80% to 20%
.meas tran delay trig v(b1) val=0.72 rise=1 targ v(y) val=0.72 fall=1
.meas tran transition trig v(y) val=1.152 fall=1 targ v(y) val=0.288 fall=1
.end
