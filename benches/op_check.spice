* operating point check at the row's conditions, run after the trim search and before the
* deck's own analysis. A false point of the macro sits volts to kilovolts away from these.

.control
op
let op_input = abs(v(iin) - v(vref))
let op_reference = abs(v(vref) - 0.9)
let op_tia = abs(v(xdut.vtia) - v(vref))
let op_mode500 = abs((v(out500p) + v(out500n))/2 - v(vref))
let op_mode3 = abs((v(out3p) + v(out3n))/2 - v(vref))
let op_mode20 = abs((v(out20p) + v(out20n))/2 - v(vref))
let op_mode100 = abs((v(out100p) + v(out100n))/2 - v(vref))
echo "operating point: input $&op_input V, reference $&op_reference V, TIA output $&op_tia V from the reference"
echo "operating point: output common modes $&op_mode500, $&op_mode3, $&op_mode20 and $&op_mode100 V from the reference"
if op_input > 0.05 | op_reference > 0.05 | op_tia > 0.2
  echo "operating point is false: the TIA does not hold its input at the reference"
  quit 1
end
if op_mode500 > 0.2 | op_mode3 > 0.2 | op_mode20 > 0.2 | op_mode100 > 0.2
  echo "operating point is false: an output common mode is off the reference"
  quit 1
end
.endc
