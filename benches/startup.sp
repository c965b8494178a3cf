bias start-up from supply ramps of 1 us and 1 ms
.include ../cells/sieve_bias.spice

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

* receiver diodes at gm/Id = 10
* ib3k1 goes through a 0 V probe and carries 2 x I_ref
vprobe ib3k1 ib3k1_rx 0
xload1 ib3k1_rx ib3k1_rx 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload2 ib3k2 ib3k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload3 ib3kc ib3kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload4 ib20k1 ib20k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload5 ib20k2 ib20k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload6 ib20kc ib20kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload7 ib100k1 ib100k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload8 ib100k2 ib100k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload9 ib100kc ib100kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload10 ib500_1 ib500_1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload11 ib500_2 ib500_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xload12 ib500_c ib500_c 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.1 l=19 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xloadopa ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=19 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58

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
