field-sieve passband transimpedance and node capacitance
.include macro.spice
.include trim_search.spice

* gmin stepping with node damping, as in the trim search, for a true operating point
.option noopiter nodedamping

vdd vdd 0 {vdd}
* stimuli on after the trim search, so that they leave its sweeps alone
isensor vref iin dc 0 ac 0

* differential test current into each section's outputs, off for the gain sweep
iprobe500p 0 out500p dc 0 ac 0
iprobe500n out500n 0 dc 0 ac 0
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
let h500 = v(out500p) - v(out500n)
set wr_singlescale
set wr_vecnames
wrdata response.dat h3 h20 h100 h500

let h3_db = db(h3)
let h20_db = db(h20)
let h100_db = db(h100)
let h500_db = db(h500)
meas ac gain3 find h3_db at=100
meas ac gain20 find h20_db at=100
meas ac gain100 find h100_db at=100
meas ac gain500 find h500_db at=100
echo "gain_dbohm = $&gain3"
echo "gain_dbohm = $&gain20"
echo "gain_dbohm = $&gain100"
echo "gain_dbohm = $&gain500"

* each output node's total capacitance as the model takes it: Gm at 10 Hz, then C and the mirror
* pole from one point above the corner, for Y = Gm/(1 + j f/fm) + j 2 pi f C
alter isensor ac = 0
alter iprobe500p ac = 1
alter iprobe500n ac = 1
alter iprobe3p ac = 1
alter iprobe3n ac = 1
alter iprobe20p ac = 1
alter iprobe20n ac = 1
alter iprobe100p ac = 1
alter iprobe100n ac = 1
ac dec 10 10 1meg
foreach section 500 3 20 100
  if $section eq 500
    let point = 22
    set node_name = 500
  end
  if $section eq 3
    let point = 30
    set node_name = 3k
  end
  if $section eq 20
    let point = 38
    set node_name = 20k
  end
  if $section eq 100
    let point = 45
    set node_name = 100k
  end
  let admittance = 2/(v(out{$section}p) - v(out{$section}n))
  let gm = real(admittance[0])
  let above = admittance[point]
  let ratio = sqrt(gm/real(above) - 1)
  let node = 1e12*(imag(above) + gm*ratio/(1 + ratio^2))/(2*pi*real(frequency[point]))
  echo "node_pf_$node_name = $&node"
end
.endc
.end
