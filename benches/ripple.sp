field-sieve supply ripple at the 20 kHz outputs
.include macro.spice

* 50 mV peak on the supply at 10 kHz
vdd vdd 0 dc {vdd} ac 0.05
isensor vref iin dc 0

.control
let tcf = 1 + (-1.47e-3 - 5e-7*2000)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset

ac lin 1 10k 10k
let ripple = 1e3*mag(v(out20p) - v(out20n))
let at_tia = 1e3*mag(v(xdut.vtia) - v(vref))
echo "ripple_mv = $&ripple"
echo "tia_ripple_mv = $&at_tia"
.endc
.end
