* numpisheet output capacitance of @CELL@ pin @PIN@, small-signal AC with the output held at each rail
.include header.spice
.include @NETLIST@

* supplies and side inputs
Vpower vpwr 0 @VDD@
Vground vgnd 0 0
@SIDE_INPUTS@

* related input static, output source on the rail that the cell drives
Vin @RELATED@ 0 DC 0
Vout @PIN@ 0 DC 0 AC 1

Xcell @PORTS@ @CELL@

.control
set numdgt=10
set inputs = ( @INPUTS@ )
set rails = ( @RAILS@ )
foreach k 1 2
  alter Vin dc = $inputs[$k]
  alter Vout dc = $rails[$k]
  op
  let current_$k = i(Vout)
  print current_$k
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let capacitance_$k = -imag(i(Vout)) / (2 * pi * @FREQUENCY@)
  print capacitance_$k
  ac lin 1 @LOWER@ @LOWER@
  let lower_$k = -imag(i(Vout)) / (2 * pi * @LOWER@)
  print lower_$k
  ac lin 1 @UPPER@ @UPPER@
  let upper_$k = -imag(i(Vout)) / (2 * pi * @UPPER@)
  print upper_$k
  destroy all
end
.endc
.end
