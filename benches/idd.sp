field-sieve supply current from power-up
.include macro.spice
.include trim_search.spice

* the dc value serves the trim search's operating points, the ramp the transient from rest
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
isensor vref iin dc 0

.control
save i(vdd)
tran 1u 1m uic
meas tran supply avg i(vdd) from=800u to=1m
let idd = -1e6*supply
echo "idd_ua = $&idd"
.endc
.end
