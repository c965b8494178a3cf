field-sieve tia loop gain with the sensor at its input
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_bias.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_500.spice
.include ../cells/sieve_lowpass_3k.spice
.include ../cells/sieve_lowpass_20k.spice
.include ../cells/sieve_lowpass_100k.spice

.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}

vdd vdd 0 {vdd}

* gmin stepping with node damping, since an undamped Newton step can overflow a res_xhigh_po
* body or settle the feedback string on a false point far below ground
.option noopiter nodedamping klu

* reference through its source impedance
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n

* sensor body
rsensor iin vref 10meg
csensor iin vref 10p
.include iin_pad.spice

* make tia-sensor-range sets sensor_search to find the largest sensor capacitance for 45 degrees
.param sensor_search = 0
.csparam sensor_search = {sensor_search}

* trim bits through 1 kohm, the code set in the control block
.param code = 0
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

* loop broken between the opamp output and the feedback network.
* the 0 V source and the current source give the two injections of the
* two-run method, so both sides keep their operating point and loading.
xopamp vref iin vamp ibopa vdd 0 sieve_opamp
vprobe vfb vamp dc 0 ac 1
iprobe 0 vfb dc 0 ac 0
xfeedback iin vfb 0 sieve_tia_feedback

* the four sections load the tia output, each with its adc load
xlowpass500 vamp vref vref out500p out500n ib500_1 ib500_2 ib500_c vdd 0 sieve_lowpass_500
xlowpass3k vamp vref vref out3p out3n ib3k1 ib3k2 ib3kc vdd 0 sieve_lowpass_3k
xlowpass20k vamp vref vref out20p out20n ib20k1 ib20k2 ib20kc vdd 0 sieve_lowpass_20k
xlowpass100k vamp vref vref out100p out100n ib100k1 ib100k2 ib100kc vdd 0 sieve_lowpass_100k
cload500p out500p 0 0.5p
cload500n out500n 0 0.5p
cload3p out3p 0 0.5p
cload3n out3n 0 0.5p
cload20p out20p 0 0.5p
cload20n out20n 0 0.5p
cload100p out100p 0 0.5p
cload100n out100n 0 0.5p

.control
* the code ends bracket every code a part ships with
foreach trim 0 31
  let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
  alterparam xhigh_tc = $&tcf
  alterparam code = $trim
  reset

  op
  echo "tia loop at code $trim"
  echo "vout_dc_v = $&v(vamp)"
  if abs(v(vamp) - v(vref)) > 0.1 | abs(v(iin) - v(vref)) > 0.05
    echo "operating point is false at code $trim: the TIA does not hold its input at the reference"
    quit 1
  end

  * the specification's 10 pF sensor, then 20 pF, then secant steps towards 45 degrees in a search
  foreach step 1 2 3 4 5
    if $step > 2 & $&sensor_search = 0
      break
    end
    if $step = 1
      set sensor_pf = 10
    end
    if $step = 2
      set sensor_pf = 20
    end
    if $step > 2
      let next_pf = $sensor_pf + (45 - $pm_now)*($sensor_pf - $last_pf)/($pm_now - $last_pf_pm)
      set last_pf = $sensor_pf
      set last_pf_pm = $pm_now
      set sensor_pf = "$&next_pf"
    end
    alter csensor = {$sensor_pf}p

    * voltage injection, then current injection
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 10 1g
    set voltage_run = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 10 1g
    set current_run = $curplot

    * return ratio from the two runs, derived for a loop whose amplifier side
    * has a finite output impedance
    let v1 = {$voltage_run}.v(vfb)
    let i1 = -{$voltage_run}.i(vprobe)
    let v2 = {$current_run}.v(vfb)
    let i2 = -{$current_run}.i(vprobe)
    let loop = (-i2*v1 - v1*v1)/(v1*v1 + v2*i1)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac loop_lf_db find loop_db at=100
    meas ac crossover_hz when loop_db=0 fall=1
    meas ac crossover_phase find loop_phase when loop_db=0 fall=1
    let pm = 180 + crossover_phase
    if $step = 1
      echo "pm_deg = $&pm"
      set last_pf = 10
      set last_pf_pm = "$&pm"
    end
    if $step = 2
      echo "pm20_deg = $&pm"
    end
    set pm_now = "$&pm"
  end
  if $&sensor_search = 1
    echo "sensor_max_pf = $sensor_pf"
    echo "sensor_max_pm_deg = $pm_now"
  end
end
.endc
.end
