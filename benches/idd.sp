field-sieve supply current from power-up
.include macro.spice

vdd vdd 0 pwl(0 0 10u {vdd})
isensor vref iin dc 0

.control
let tcf = 1 + (-1.47e-3 - 5e-7*2000)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset

save i(vdd)
tran 1u 1m uic
meas tran supply avg i(vdd) from=800u to=1m
let idd = -1e6*supply
echo "idd_ua = $&idd"
.endc
.end
