common-mode loop of each low-pass section, from two closed-loop runs so that a drawn section needs no break
.include ../cells/sieve_bias.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_lowpass_3k.spice
.include ../cells/sieve_lowpass_20k.spice
.include ../cells/sieve_lowpass_100k.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_lowpass_500.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}

* gmin stepping with node damping, since a plain Newton step can land the bias on a false state
.option noopiter nodedamping

vdd vdd 0 {vdd}

* reference through its source impedance
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n

* trim bits through 1 kOhm, code set in the control block
.param code = 31
.csparam vdd_level = {vdd}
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
xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias

* opamp bias receiver
xloadopa0 ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the opamp's bias diode, two units
xloadopa1 ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* each section with its inputs at the reference. the first run drives every cmfb reference and gives
* each forward path H = vcm/v(cmc). the second pushes a common-mode current into every output and gives
* each cmfb's own gain A = v(cmc)/vcm, so the loop gain -A*H needs no break inside a section.
rinp3 vref inp3 1k
rinn3 vref inn3 1k
vdrive3 drive3 vref dc 0 ac 0
xlowpass3 inp3 inn3 drive3 outp3 outn3 ib3k1 ib3k2 ib3kc vdd 0 sieve_lowpass_3k
cload3p outp3 0 0.5p
cload3n outn3 0 0.5p
ipush3p 0 outp3 dc 0 ac 0
ipush3n 0 outn3 dc 0 ac 0

rinp20 vref inp20 1k
rinn20 vref inn20 1k
vdrive20 drive20 vref dc 0 ac 0
xlowpass20 inp20 inn20 drive20 outp20 outn20 ib20k1 ib20k2 ib20kc vdd 0 sieve_lowpass_20k
cload20p outp20 0 0.5p
cload20n outn20 0 0.5p
ipush20p 0 outp20 dc 0 ac 0
ipush20n 0 outn20 dc 0 ac 0

rinp100 vref inp100 1k
rinn100 vref inn100 1k
vdrive100 drive100 vref dc 0 ac 0
xlowpass100 inp100 inn100 drive100 outp100 outn100 ib100k1 ib100k2 ib100kc vdd 0 sieve_lowpass_100k
cload100p outp100 0 0.5p
cload100n outn100 0 0.5p
ipush100p 0 outp100 dc 0 ac 0
ipush100n 0 outn100 dc 0 ac 0

rinp500 vref inp500 1k
rinn500 vref inn500 1k
vdrive500 drive500 vref dc 0 ac 0
xlowpass500 inp500 inn500 drive500 outp500 outn500 ib500_1 ib500_2 ib500_c vdd 0 sieve_lowpass_500
cload500p outp500 0 0.5p
cload500n outn500 0 0.5p
ipush500p 0 outp500 dc 0 ac 0
ipush500n 0 outn500 dc 0 ac 0

.control
let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset

* the code is set on the trim sources in place, and every section runs in the same two analyses,
* since their loops share nothing but the ideal supply and the decoupled reference
foreach code 31 0
  foreach bit 0 1 2 3 4
    let level = vdd_level*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vtrim$bit dc = $&level
  end

  foreach section 3 20 100 500
    alter vdrive$section ac = 1
    alter ipush{$section}p ac = 0
    alter ipush{$section}n ac = 0
  end
  ac dec 50 1 100meg
  set drive_plot = $curplot

  foreach section 3 20 100 500
    alter vdrive$section ac = 0
    alter ipush{$section}p ac = 1
    alter ipush{$section}n ac = 1
  end
  ac dec 50 1 100meg

  foreach section 3 20 100 500
    let forward = ({$drive_plot}.v(outp$section) + {$drive_plot}.v(outn$section))/2/{$drive_plot}.v(xlowpass{$section}.cmc)
    let loop = -forward*v(xlowpass{$section}.cmc)/((v(outp$section) + v(outn$section))/2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac fcross when loop_db=0 fall=1
    meas ac phcross find loop_deg at=fcross
    let pm = 180 + phcross
    if $section eq 500
      echo "code $code, 500 Hz section: crossover $&fcross Hz"
    else
      echo "code $code, $section kHz section: crossover $&fcross Hz"
    end
    echo "pm_deg = $&pm"
  end
end
.endc
.end
