field-sieve supply ripple at the section outputs
.include macro.spice
.include trim_search.spice
.include op_check.spice

* gmin stepping with node damping, as in the trim search, for a true operating point
.option noopiter nodedamping

* 50 mV peak on the supply at 10 kHz, on after the trim search so that it leaves its sweeps alone
vdd vdd 0 dc {vdd} ac 0
isensor vref iin dc 0

.control
alter vdd ac = 0.05
ac lin 1 10k 10k
let ripple = 1e3*mag(v(out20p) - v(out20n))
let at_tia = 1e3*mag(v(xdut.vtia) - v(vref))
echo "ripple_mv = $&ripple"

* each section's own
let ripple_3k = 1e3*mag(v(out3p) - v(out3n))
let ripple_20k = 1e3*mag(v(out20p) - v(out20n))
let ripple_100k = 1e3*mag(v(out100p) - v(out100n))
let ripple_500 = 1e3*mag(v(out500p) - v(out500n))
echo "ripple_3k_mv = $&ripple_3k"
echo "ripple_20k_mv = $&ripple_20k"
echo "ripple_100k_mv = $&ripple_100k"
echo "ripple_500_mv = $&ripple_500"
echo "tia_ripple_mv = $&at_tia"
.endc
.end
