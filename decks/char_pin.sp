* numpisheet input capacitance of @CELL@ pin @PIN@, charge over swing
.include header.spice
.include @NETLIST@

.param tstart=@TSTART@ tfull=@TFULL@ settle=@SETTLE@

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

* rising then falling ramp, each followed by a settling time
Vin @PIN@ 0 PWL(0 0 {tstart} 0 {tstart+tfull} @VDD@ {tstart+tfull+settle} @VDD@ {tstart+2*tfull+settle} 0)

Xcell @PORTS@ @CELL@

.control
set numdgt=10
tran @STEP@ @STOP@ 0 @STEP@
meas tran charge_rise integ i(Vin) from=0 to=@SPLIT@
meas tran charge_fall integ i(Vin) from=@SPLIT@ to=@STOP@
let capacitance = (charge_fall - charge_rise) / (2 * @VDD@)
print capacitance
.endc
.end
