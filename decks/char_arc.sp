* numpisheet characterisation of @CELL@, @RELATED@ to @PIN@ @WHEN@, output @EDGE@
.include header.spice
.include @NETLIST@

.param slew=1e-10 load=0
.param tstart=@TSTART@ tfull={slew/0.6}

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

* linear ramp, full swing in slew/0.6
Vin @RELATED@ 0 PWL(0 @FROM@ {tstart} @FROM@ {tstart+tfull} @TO@)

Xcell @PORTS@ @CELL@
Cload @PIN@ 0 {load}

.control
set numdgt=10
set slews = ( @SLEWS@ )
set loads = ( @LOADS@ )
set stops = ( @STOPS@ )
set steps = ( @STEPS@ )
foreach k @INDICES@
  echo "char_point = $k"
  alterparam slew = $slews[$k]
  alterparam load = $loads[$k]
  reset
  tran $steps[$k] $stops[$k] 0 $steps[$k]
  meas tran tin when v(@RELATED@)=@IN_TRIP@ @IN_EDGE@=1
  meas tran t50 when v(@PIN@)=@OUT_TRIP@ @OUT_EDGE@=1
  meas tran t90 when v(@PIN@)=@OUT_90@ @OUT_EDGE@=1
  meas tran tlower when v(@PIN@)=@SLEW_LOWER@ @OUT_EDGE@=1
  meas tran tupper when v(@PIN@)=@SLEW_UPPER@ @OUT_EDGE@=1
@LEVEL_MEASURES@
  * vectors go with the plot, so each point prints its own names before the next reset
  let delay_$k = t50 - tin
  let t90_$k = t90 - tin
  let transition_$k = abs(tupper - tlower)
  print delay_$k t90_$k transition_$k
@LEVEL_TIMES@
  destroy all
end
.endc
.end
