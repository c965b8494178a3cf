field-sieve whole channel from power-up with two tones
.include macro.spice
.include trim_search.spice

* the dc value serves the trim search's operating points, the ramp the transient from rest
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
isensor1k vref iin dc 0 sin(0 50n 1k)
isensor30k vref iin dc 0 sin(0 50n 30k)

.control
save out3p out3n out20p out20n out100p out100n
tran 2u 2.5m 1.4m 2u uic
let d3 = v(out3p) - v(out3n)
let d20 = v(out20p) - v(out20n)
let d100 = v(out100p) - v(out100n)
set wr_singlescale
set wr_vecnames
wrdata chain.dat d3 d20 d100
.endc
.end
