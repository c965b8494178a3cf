field-sieve 500 Hz section against the 20 kHz one, behind the TIA
.include ../cells/sieve_bias.spice
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_tia.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_3k.spice
.include ../cells/sieve_lowpass_20k.spice
.include ../cells/sieve_lowpass_100k.spice
.include ../cells/sieve_lowpass_500.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)

* gmin stepping with node damping, since a plain Newton step can land the bias on a false state
.option noopiter nodedamping klu

vdd vdd 0 {vdd}

* reference through its source impedance
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n

* trim bits through 1 kOhm
.param code = 19
vtrim4 trim4_source 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code - 2*floor(code/2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* the macro as it will be wired
xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias
xtia iin vref vtia ibopa vdd 0 sieve_tia
xlowpass3k vtia vref vref out3p out3n ib3k1 ib3k2 ib3kc vdd 0 sieve_lowpass_3k
xlowpass20k vtia vref vref out20p out20n ib20k1 ib20k2 ib20kc vdd 0 sieve_lowpass_20k
xlowpass100k vtia vref vref out100p out100n ib100k1 ib100k2 ib100kc vdd 0 sieve_lowpass_100k
xlowpass500 vtia vref vref out500p out500n ib500_1 ib500_2 ib500_c vdd 0 sieve_lowpass_500
cwire_vref vref 0 150f

* bench sensor and its fluctuation current
rsensor iin vref 10meg
csensor iin vref 10p
isensor vref iin dc 0 ac 0 sin(0 {tone} 1k)
.param tone = 0
.nodeset v(iin)=0.9 v(vtia)=0.9

* adc input loads
cload3p out3p 0 0.5p
cload3n out3n 0 0.5p
cload20p out20p 0 0.5p
cload20n out20n 0 0.5p
cload100p out100p 0 0.5p
cload100n out100n 0 0.5p
cload500p out500p 0 0.5p
cload500n out500n 0 0.5p

* differential test current into the 500 Hz and 20 kHz outputs for their admittance
iprobe20p 0 out20p dc 0 ac 0
iprobe20n out20n 0 dc 0 ac 0
iprobe500p 0 out500p dc 0 ac 0
iprobe500n out500n 0 dc 0 ac 0
iprobe3p 0 out3p dc 0 ac 0
iprobe3n out3n 0 dc 0 ac 0

.control
let tcf = 1 + (-1.47e-3 - 5e-7*2000)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset
set numdgt = 5
set codes = ( 19 16 31 )
foreach code $codes
  alterparam code = $code
  reset
  op
  let iref = i(vdd)
  let cm500 = 1000*((v(out500p) + v(out500n))/2 - v(vref))
  let cm20 = 1000*((v(out20p) + v(out20n))/2 - v(vref))
  let cm3 = 1000*((v(out3p) + v(out3n))/2 - v(vref))
  let tia = 1000*(v(vtia) - v(vref))
  echo "code $code: common mode of 500 Hz $&cm500 mV, 20 kHz $&cm20, 3 kHz $&cm3, tia $&tia mV"

  alter isensor ac = 1
  ac dec 100 1 1meg
  let h500 = db(v(out500p) - v(out500n))
  let h20 = db(v(out20p) - v(out20n))
  let top500 = h500[0] - 3.0103
  let top20 = h20[0] - 3.0103
  meas ac fc500 when h500=top500 fall=1
  meas ac fc20 when h20=top20 fall=1
  meas ac g100 find h500 at=100
  let ratio = 40*fc500/fc20
  echo "code $code: fc500 = $&fc500 Hz, fc20k = $&fc20 Hz, ratio = $&ratio, gain at 100 Hz = $&g100 dBOhm"
  alter isensor ac = 0

  alter iprobe500p ac = 1
  alter iprobe500n ac = 1
  alter iprobe20p ac = 1
  alter iprobe20n ac = 1
  alter iprobe3p ac = 1
  alter iprobe3n ac = 1
  ac dec 10 10 1meg
  foreach section 500 20 3
    let point = 20
    if $section eq 20
      let point = 38
    end
    if $section eq 3
      let point = 30
    end
    let admittance = 2/(v(out{$section}p) - v(out{$section}n))
    let gm = real(admittance[0])
    let above = admittance[point]
    let x = sqrt(gm/real(above) - 1)
    let node = (imag(above) + gm*x/(1 + x^2))/(2*pi*real(frequency[point]))
    let mirror = real(frequency[point])/x
    let gmn = 1e9*gm
    let nodep = 1e12*node
    echo "code $code: $section section Gm = $&gmn nS, node = $&nodep pF, mirror pole = $&mirror Hz"
  end
  alter iprobe500p ac = 0
  alter iprobe500n ac = 0
  alter iprobe20p ac = 0
  alter iprobe20n ac = 0
  alter iprobe3p ac = 0
  alter iprobe3n ac = 0
end
.endc
.end
