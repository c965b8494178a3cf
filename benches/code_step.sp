field-sieve bias settling after a step of the trim code
.include ../cells/sieve_bias.spice
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_tia.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_cmfb.spice

.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}

vdd vdd 0 {vdd}

* every trim bit steps at 10 us with 1 ns edges through 1 kOhm, from the code before to the code after
.param before = 0
.param after = 31
vtrim4 trim4_source 0 pwl(0 {vdd*(floor(before/16) - 2*floor(before/32))} 10u {vdd*(floor(before/16) - 2*floor(before/32))} 10.001u {vdd*(floor(after/16) - 2*floor(after/32))})
vtrim3 trim3_source 0 pwl(0 {vdd*(floor(before/8) - 2*floor(before/16))} 10u {vdd*(floor(before/8) - 2*floor(before/16))} 10.001u {vdd*(floor(after/8) - 2*floor(after/16))})
vtrim2 trim2_source 0 pwl(0 {vdd*(floor(before/4) - 2*floor(before/8))} 10u {vdd*(floor(before/4) - 2*floor(before/8))} 10.001u {vdd*(floor(after/4) - 2*floor(after/8))})
vtrim1 trim1_source 0 pwl(0 {vdd*(floor(before/2) - 2*floor(before/4))} 10u {vdd*(floor(before/2) - 2*floor(before/4))} 10.001u {vdd*(floor(after/2) - 2*floor(after/4))})
vtrim0 trim0_source 0 pwl(0 {vdd*(before - 2*floor(before/2))} 10u {vdd*(before - 2*floor(before/2))} 10.001u {vdd*(after - 2*floor(after/2))})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias

* the blocks that take the bias currents, outputs held at mid-supply as in the start-up bench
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

.option method=gear

.control
foreach step 0 31
  let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
  alterparam xhigh_tc = $&tcf
  alterparam before = $step
  let after_code = 31 - $step
  alterparam after = $&after_code
  reset
  tran 0.1u 210u 0 0.5u

  * I_ref from one output, which carries twice I_ref, within 1 % of its final value
  let iref = i(vprobe)/2
  meas tran ifinal avg iref from=200u to=210u
  meas tran istart avg iref from=5u to=10u
  let err = abs(iref/ifinal - 1)
  meas tran tsettle when err=0.01 cross=last
  let settle = (tsettle - 10e-6)*1e6
  echo "code step from $step: I_ref $&istart A before, $&ifinal A after"
  echo "code_settle_us = $&settle"
end
.endc
.end
