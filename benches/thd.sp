field-sieve distortion at 1 kHz and 0.2 uApp
.include macro.spice
.include trim_search.spice
.include op_check.spice

* gmin stepping with node damping, as in the trim search, for a true operating point
.option noopiter nodedamping

* peak input current, the row's 0.2 uApp unless a sweep sets it
.param amplitude = 0.1u
.csparam tone_peak = {amplitude}

vdd vdd 0 {vdd}
isensor vref iin dc 0 sin(0 {amplitude} 1k)

.control
save out500p out500n out3p out3n out20p out20n out100p out100n
tran 2u 3m 0.9m 2u
let d3 = v(out3p) - v(out3n)
let d20 = v(out20p) - v(out20n)
let d100 = v(out100p) - v(out100n)
let d500 = v(out500p) - v(out500n)
set wr_singlescale
set wr_vecnames
wrdata thd.dat d3 d20 d100 d500
let amplitude_uapp = 2e6*tone_peak
echo "amplitude_uapp = $&amplitude_uapp"
.endc
.end
