* numpisheet output capacitance of @CELL@ pin @PIN@, output swept rail to rail at two rates with the output held @STATE@
.include header.spice
.include @NETLIST@

.param tramp=1e-11

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

* related input static at the level that drives the output to one rail
Vin @RELATED@ 0 @INPUT@

* the source sweeps the output over the whole swing; the static current it carries depends on
* the voltage alone, so it cancels between the two rates
Vout @PIN@ 0 PWL(0 0 @TSTART@ 0 {@TSTART@+tramp} @VDD@)

Xcell @PORTS@ @CELL@

.control
set numdgt=10
set ramps = ( @RAMPS@ )
set stops = ( @STOPS@ )
set steps = ( @STEPS@ )
foreach k 1 2
  alterparam tramp = $ramps[$k]
  reset
  tran $steps[$k] $stops[$k] 0 $steps[$k]
  meas tran current_$k avg i(Vout) from=@TSTART@ to=$stops[$k]
  print current_$k
  destroy all
end
.endc
.end
