* numpisheet output capacitance of @CELL@ pin @PIN@, output ramped through the @RAIL@ rail at two rates
.include header.spice
.include @NETLIST@

.param tramp=1e-9

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

* related input static at the level that drives the output to this rail
Vin @RELATED@ 0 @INPUT@

* the output crosses the rail halfway through the ramp, and the current is averaged over the
* same voltage window around the rail at both rates
Vout @PIN@ 0 PWL(0 @FROM@ @TSTART@ @FROM@ {@TSTART@+tramp} @TO@)

Xcell @PORTS@ @CELL@

.control
set numdgt=10
set ramps = ( @RAMPS@ )
set earlies = ( @EARLIES@ )
set lates = ( @LATES@ )
set stops = ( @STOPS@ )
set steps = ( @STEPS@ )
foreach k 1 2
  alterparam tramp = $ramps[$k]
  reset
  tran $steps[$k] $stops[$k] 0 $steps[$k]
  meas tran current_$k avg i(Vout) from=$earlies[$k] to=$lates[$k]
  print current_$k
  destroy all
end
.endc
.end
