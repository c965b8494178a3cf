bias start-up from supply ramps of 1 us and 1 ms
.include ../cells/sieve_bias.spice
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_tia.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_500.spice
.include ../cells/sieve_lowpass_3k.spice
.include ../cells/sieve_lowpass_20k.spice
.include ../cells/sieve_lowpass_100k.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}

.param tramp = 1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* reference through its source impedance, up with the supply
vreference vref_source 0 pwl(0 0 {tramp} 0.9)
rreference vref_source vref 1k
creference vref 0 10n

* sensor body
rsensor iin vref 10meg
csensor iin vref 10p
.include iin_pad.spice

* trim bits follow the ramping supply through 1 kOhm, the code set in the control block
.param code = 0
etrim4 trim4_source 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
etrim3 trim3_source 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
etrim2 trim2_source 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
etrim1 trim1_source 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
etrim0 trim0_source 0 vdd 0 {code - 2*floor(code/2)}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* the macro's blocks wired as in field_sieve, so every bias output drives the cell that takes it
* in silicon, diode stacks, tails, sinks and cascode gates with their drains on live nodes. the
* only addition is a 0 V probe on ib3k1, which carries 2 x I_ref.
xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias
vprobe ib3k1 ib3k1_section 0
xtia iin vref vtia ibopa vdd 0 sieve_tia
xlowpass500 vtia vref vref out500p out500n ib500_1 ib500_2 ib500_c vdd 0 sieve_lowpass_500
xlowpass3k vtia vref vref out3p out3n ib3k1_section ib3k2 ib3kc vdd 0 sieve_lowpass_3k
xlowpass20k vtia vref vref out20p out20n ib20k1 ib20k2 ib20kc vdd 0 sieve_lowpass_20k
xlowpass100k vtia vref vref out100p out100n ib100k1 ib100k2 ib100kc vdd 0 sieve_lowpass_100k
cwire_vref vref 0 150f

* adc input loads
cload500p out500p 0 0.5p
cload500n out500n 0 0.5p
cload3p out3p 0 0.5p
cload3n out3n 0 0.5p
cload20p out20p 0 0.5p
cload20n out20n 0 0.5p
cload100p out100p 0 0.5p
cload100n out100n 0 0.5p

* gear integration, because trapezoidal ringing corrupts the probe current
* long after the nodes have settled
.option method=gear klu
* vntol at 1 mV, far inside the 5 % band and the kick row's 0.1 V. While the supply is still low,
* Newton hunts at the 1 uV default (about 23 iterations a step at tt, worst with the drawn 3 kHz
* section's supply wiring), and 100 us of the 1 ms ramp took over 8 minutes. Settled values match.
.option vntol=1e-3

.control
* each ramp at each code end starts from t = 0 with every node at 0 V
foreach trim 0 31
  foreach ramp 1e-6 1e-3
    let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
    alterparam xhigh_tc = $&tcf
    alterparam tramp = $ramp
    alterparam code = $trim
    reset
    let tstop = $ramp + 400e-6
    save i(vprobe) v(xbias.kick) v(ib100k1)
    tran 0.1u $&tstop 0 1u uic

    * I_ref read from one output, which carries twice I_ref
    let iref = i(vprobe)/2
    let tail = tstop - 20e-6
    meas tran ifinal avg iref from=$&tail to=$&tstop
    meas tran kick_v avg v(xbias.kick) from=$&tail to=$&tstop
    let err = abs(iref/ifinal - 1)
    let tsettle = -1
    meas tran tsettle when err=0.05 cross=last
    let settle = (tsettle - 0.95*$ramp)*1e6
    if settle < 0
      let settle = 0
    end

    * the 100 kHz transconductors' bias node, the largest gate load, within 2 mV of its settled
    * value (about 5 % of its current in weak inversion); printed for the record, no row holds it
    meas tran ib100k_final avg v(ib100k1) from=$&tail to=$&tstop
    let load_err = abs(v(ib100k1) - ib100k_final)
    let load_last = -1
    meas tran load_last when load_err=2e-3 cross=last
    let load_settle = (load_last - 0.95*$ramp)*1e6
    if load_settle < 0
      let load_settle = 0
    end

    * a dead or unsettled bias stops the run, so that the row fails rather than losing one value
    let errend = err[length(err) - 1]
    echo "code $trim, ramp $ramp s: I_ref $&ifinal A, last 5 % crossing at $&tsettle s"
    * a quarter of the typical I_ref, about 0.14 uA
    if ifinal > 0.035e-6 & tsettle > 0 & errend < 0.05
      echo "settle_us = $&settle"
      * the start-up branch must let go once the core runs, or the supply sets I_ref
      echo "kick_settled_v = $&kick_v"
      echo "load_settle_us = $&load_settle"
    else
      echo "bias dead or unsettled at code $trim after the $ramp s ramp"
      quit 1
    end
  end
end
.endc
.end
