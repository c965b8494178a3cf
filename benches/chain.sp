field-sieve whole channel from power-up with two tones, then again with a 100 Hz tone
.include macro.spice
.include trim_search.spice

* the dc value serves the trim search's operating points, the ramp the transient from rest
.param upper_tone = 50n
.param lower_tone = 0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
isensor1k vref iin dc 0 sin(0 {upper_tone} 1k)
isensor30k vref iin dc 0 sin(0 {upper_tone} 30k)
isensor100 vref iin dc 0 sin(0 {lower_tone} 100)

.control
save out500p out500n out3p out3n out20p out20n out100p out100n
tran 2u 2.5m 1.4m 2u uic
let d3 = v(out3p) - v(out3n)
let d20 = v(out20p) - v(out20n)
let d100 = v(out100p) - v(out100n)
set wr_singlescale
set wr_vecnames
wrdata chain.dat d3 d20 d100

* the 500 Hz section's passband at 100 Hz, alone so that the step can grow to 20 us. Its outputs
* take about 4.5 ms to rise from rest, so the tone is read over the last period, 6 to 16 ms.
set chain_temp = $temp
alterparam upper_tone = 0
alterparam lower_tone = 50n
reset
option temp = $chain_temp
tran 20u 16m 5m 20u uic
let d500 = v(out500p) - v(out500n)
wrdata chain_100.dat d500
.endc
.end
