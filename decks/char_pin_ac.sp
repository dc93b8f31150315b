* numpisheet input capacitance of @CELL@ pin @PIN@, small-signal AC over the input bias
.include header.spice
.include @NETLIST@

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

Vin @PIN@ 0 DC 0 AC 1

Xcell @PORTS@ @CELL@

.control
set numdgt=10
set biases = ( @BIASES@ )
foreach k @INDICES@
  alter Vin dc = $biases[$k]
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let capacitance_$k = -imag(i(Vin)) / (2 * pi * @FREQUENCY@)
  print capacitance_$k
  destroy all
end
.endc
.end
