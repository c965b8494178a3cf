field-sieve passband transimpedance and node capacitance
.include macro.spice
.include trim_search.spice

* gmin stepping with node damping, as in the trim search, for a true operating point
.option noopiter nodedamping

vdd vdd 0 {vdd}
* stimuli on after the trim search, so that they leave its sweeps alone
isensor vref iin dc 0 ac 0

* differential test current into each section's outputs, off for the gain sweep
iprobe3p 0 out3p dc 0 ac 0
iprobe3n out3n 0 dc 0 ac 0
iprobe20p 0 out20p dc 0 ac 0
iprobe20n out20n 0 dc 0 ac 0
iprobe100p 0 out100p dc 0 ac 0
iprobe100n out100n 0 dc 0 ac 0

.control
alter isensor ac = 1
ac dec 20 1 10meg
let h3 = v(out3p) - v(out3n)
let h20 = v(out20p) - v(out20n)
let h100 = v(out100p) - v(out100n)
set wr_singlescale
set wr_vecnames
wrdata response.dat h3 h20 h100

let h3_db = db(h3)
let h20_db = db(h20)
let h100_db = db(h100)
meas ac gain3 find h3_db at=100
meas ac gain20 find h20_db at=100
meas ac gain100 find h100_db at=100
echo "gain_dbohm = $&gain3"
echo "gain_dbohm = $&gain20"
echo "gain_dbohm = $&gain100"

* node capacitance well above each corner, where the load OTA's conductance is small beside it
alter isensor ac = 0
alter iprobe3p ac = 1
alter iprobe3n ac = 1
alter iprobe20p ac = 1
alter iprobe20n ac = 1
alter iprobe100p ac = 1
alter iprobe100n ac = 1
ac lin 1 1meg 1meg
let node3 = 1e12*imag(2/(v(out3p) - v(out3n)))/(2*pi*1meg)
let node20 = 1e12*imag(2/(v(out20p) - v(out20n)))/(2*pi*1meg)
let node100 = 1e12*imag(2/(v(out100p) - v(out100n)))/(2*pi*1meg)
echo "node_pf_3k = $&node3"
echo "node_pf_20k = $&node20"
echo "node_pf_100k = $&node100"
.endc
.end
