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

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}

.param tramp = 1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})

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

xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias

* every output into the block that takes it, as in the macro: the TIA, and each section's two
* transconductors and CMFB with their outputs held at mid-supply, so that no loop of theirs slows the run
* ib3k1 goes through a 0 V probe and carries 2 x I_ref
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n
ehold hold 0 vdd 0 0.5
xtia iin vref vtia ibopa vdd 0 sieve_tia
vprobe ib3k1 ib3k1_rx 0
xgm1_500 vref vref hold hold vdd ib500_1 vdd 0 sieve_ota_500
xgm2_500 hold hold hold hold vdd ib500_2 vdd 0 sieve_ota_500
xcmfb_500 hold hold vref cmc500 ib500_c vdd 0 sieve_cmfb
xgm1_3k vref vref hold hold vdd ib3k1_rx vdd 0 sieve_ota_3k
xgm2_3k hold hold hold hold vdd ib3k2 vdd 0 sieve_ota_3k
xcmfb_3k hold hold vref cmc3k ib3kc vdd 0 sieve_cmfb
xgm1_20k vref vref hold hold vdd ib20k1 vdd 0 sieve_ota_20k
xgm2_20k hold hold hold hold vdd ib20k2 vdd 0 sieve_ota_20k
xcmfb_20k hold hold vref cmc20k ib20kc vdd 0 sieve_cmfb
xgm1_100k vref vref hold hold vdd ib100k1 vdd 0 sieve_ota_100k
xgm2_100k hold hold hold hold vdd ib100k2 vdd 0 sieve_ota_100k
xcmfb_100k hold hold vref cmc100k ib100kc vdd 0 sieve_cmfb

* gear integration, because trapezoidal ringing corrupts the probe current
* long after the nodes have settled
.option method=gear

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

    * a dead or unsettled bias stops the run, so that the row fails rather than losing one value
    let errend = err[length(err) - 1]
    echo "code $trim, ramp $ramp s: I_ref $&ifinal A, last 5 % crossing at $&tsettle s"
    * a quarter of the typical I_ref, about 0.14 uA
    if ifinal > 0.035e-6 & tsettle > 0 & errend < 0.05
      echo "settle_us = $&settle"
      * the start-up branch must let go once the core runs, or the supply sets I_ref
      echo "kick_settled_v = $&kick_v"
    else
      echo "bias dead or unsettled at code $trim after the $ramp s ramp"
      quit 1
    end
  end
end
.endc
.end
