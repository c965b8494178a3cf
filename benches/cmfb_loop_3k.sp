3 kHz section common-mode loop, from two closed-loop runs so that the drawn cell needs no break
.include ../cells/sieve_bias.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_3k.spice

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

* receivers of the other bias outputs
xloadopa0 ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the opamp's bias diode, two units
xloadopa1 ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload20k1 ib20k1 ib20k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a section input's eight 5 um diode units as one
xload20k2 ib20k2 ib20k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload20kc ib20kc ib20kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload100k1 ib100k1 ib100k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload100k2 ib100k2 ib100k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload100kc ib100kc ib100kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* section with its inputs at the reference. the first run drives its cmfb reference and gives the
* forward path H = vcm/v(cmc). the second pushes a common-mode current into both outputs and gives
* the cmfb's own gain A = v(cmc)/vcm, so the loop gain -A*H needs no break inside the drawn cell.
.param drive = 0 push = 0
rinp vref inp 1k
rinn vref inn 1k
vdrive drive vref dc 0 ac {drive}
xlowpass inp inn drive outp outn ib3k1 ib3k2 ib3kc vdd 0 sieve_lowpass_3k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
ipushp 0 outp dc 0 ac {push}
ipushn 0 outn dc 0 ac {push}

.control
let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
foreach code 31 0
  alterparam code = $code
  alterparam drive = 1
  alterparam push = 0
  reset
  ac dec 50 1 100meg
  set drive_plot = $curplot
  let forward = (v(outp) + v(outn))/2/v(xlowpass.cmc)

  alterparam drive = 0
  alterparam push = 1
  reset
  ac dec 50 1 100meg
  let loop = -{$drive_plot}.forward*v(xlowpass.cmc)/((v(outp) + v(outn))/2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fcross when loop_db=0 fall=1
  meas ac phcross find loop_deg at=fcross
  meas ac loop0_db find loop_db at=1
  let pm = 180 + phcross
  echo "code = $code"
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&fcross"
  echo "dcgain_db = $&loop0_db"
end
.endc
.end
