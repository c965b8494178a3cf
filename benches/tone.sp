field-sieve tester tones against an AC analysis, 20 kHz channel
.include macro.spice
.include trim_search.spice
.include op_check.spice

* gmin stepping with node damping, as in the trim search, for a true operating point
.option noopiter nodedamping

* the production tester's tone, 0.03 uApp
.param tone_peak = 15n
.csparam tone_peak = {tone_peak}

vdd vdd 0 {vdd}
* off during the trim search, each tone set in its own transient below
isensor vref iin dc 0 ac 0 sin(0 0 1k)

.control
save out20p out20n
set wr_singlescale
set wr_vecnames

* both tones from an AC analysis, on the trim search's grid
alter isensor ac = 1
ac lin 20 1k 20k
let h20 = v(out20p) - v(out20n)
wrdata tone_ac.dat h20
alter isensor ac = 0

* each tone alone, at a step of a two-thousandth and a thousandth of its period
alter @isensor[sin] = [ 0 $&tone_peak 1k ]
tran 0.5u 3m 0 0.5u
let d20 = v(out20p) - v(out20n)
wrdata tone_1k.dat d20

alter @isensor[sin] = [ 0 $&tone_peak 20k ]
tran 0.05u 0.7m 0 0.05u
let d20 = v(out20p) - v(out20n)
wrdata tone_20k.dat d20

let tone_uapp = 2e6*tone_peak
echo "tone_uapp = $&tone_uapp"
.endc
.end
