common-mode loop gain of each low-pass section, double injection at CMC
.include ../cells/sieve_bias.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_cmfb.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)

.param v3 = 0 i3 = 0 v20 = 0 i20 = 0 v100 = 0 i100 = 0
vdd vdd 0 {vdd}

* reference and inputs
vrefsrc vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10n

* code 16 through 1 kOhm
rt4 vdd trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc vdd 0 sieve_bias
* opamp bias receiver
xloadopa ibopa ibopa 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.5 l=19 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58

* 3k section, loop broken between the cmfb output (c3a) and the transconductors (c3b)
rinp3 vref in3p 1k
rinn3 vref in3n 1k
xgm1_3 in3p in3n o3p o3n c3b ib3k1 vdd 0 sieve_ota_3k
xgm2_3 o3n o3p o3p o3n c3b ib3k2 vdd 0 sieve_ota_3k
xcmfb3 o3p o3n vref c3a ib3kc vdd 0 sieve_cmfb
vinj3 c3b c3a dc 0 ac {v3}
iinj3 0 c3a dc 0 ac {i3}
* the parent's capacitors and wire loads, and the adc load
xc3p0 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p1 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p2 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p3 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p4 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p5 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p6 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3p7 o3p 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
cw3p o3p 0 50f
xcfix3p 0 o3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.0 l=12.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the parent's fixed gate capacitance
cl3p o3p 0 0.5p
xc3n0 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n1 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n2 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n3 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n4 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n5 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n6 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
xc3n7 o3n 0 sky130_fd_pr__cap_mim_m3_1 w=33.87 l=33.87
cw3n o3n 0 50f
xcfix3n 0 o3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.0 l=12.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the parent's fixed gate capacitance
cl3n o3n 0 0.5p

* 20k section, loop broken between the cmfb output (c20a) and the transconductors (c20b)
rinp20 vref in20p 1k
rinn20 vref in20n 1k
xgm1_20 in20p in20n o20p o20n c20b ib20k1 vdd 0 sieve_ota_20k
xgm2_20 o20n o20p o20p o20n c20b ib20k2 vdd 0 sieve_ota_20k
xcmfb20 o20p o20n vref c20a ib20kc vdd 0 sieve_cmfb
vinj20 c20b c20a dc 0 ac {v20}
iinj20 0 c20a dc 0 ac {i20}
* the parent's capacitors and wire loads, and the adc load
xc20p0 o20p 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xc20p1 o20p 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xc20p2 o20p 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
cw20p o20p 0 50f
cl20p o20p 0 0.5p
xc20n0 o20n 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xc20n1 o20n 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xc20n2 o20n 0 sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
cw20n o20n 0 50f
cl20n o20n 0 0.5p

* 100k section, loop broken between the cmfb output (c100a) and the transconductors (c100b)
rinp100 vref in100p 1k
rinn100 vref in100n 1k
xgm1_100 in100p in100n o100p o100n c100b ib100k1 vdd 0 sieve_ota_100k
xgm2_100 o100n o100p o100p o100n c100b ib100k2 vdd 0 sieve_ota_100k
xcmfb100 o100p o100n vref c100a ib100kc vdd 0 sieve_cmfb
vinj100 c100b c100a dc 0 ac {v100}
iinj100 0 c100a dc 0 ac {i100}
* the parent's capacitors and wire loads, and the adc load
xc100p0 o100p 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
xc100p1 o100p 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
xc100p2 o100p 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
cw100p o100p 0 50f
cl100p o100p 0 0.5p
xc100n0 o100n 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
xc100n1 o100n 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
xc100n2 o100n 0 sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89
cw100n o100n 0 50f
cl100n o100n 0 0.5p

.control
* middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2), voltage run then current run for each section
let tcf = 1 + (-1.47e-3 - 5e-7*2000)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
alterparam v3 = 1
reset
ac dec 50 1 100meg
let tv = -v(c3a)/v(c3b)
alterparam v3 = 0
alterparam i3 = 1
reset
ac dec 50 1 100meg
let ti = (1 + i(vinj3))/(-i(vinj3))
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcross when tdb=0 fall=1
meas ac phcross find tph at=fcross
meas ac t0db find tdb at=1
let pm = 180 + phcross
echo "pm_deg = $&pm"
echo "ugf3_hz = $&fcross"
echo "dcgain3_db = $&t0db"
alterparam i3 = 0
alterparam v20 = 1
reset
ac dec 50 1 100meg
let tv = -v(c20a)/v(c20b)
alterparam v20 = 0
alterparam i20 = 1
reset
ac dec 50 1 100meg
let ti = (1 + i(vinj20))/(-i(vinj20))
let tv = ac3.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcross when tdb=0 fall=1
meas ac phcross find tph at=fcross
meas ac t0db find tdb at=1
let pm = 180 + phcross
echo "pm_deg = $&pm"
echo "ugf20_hz = $&fcross"
echo "dcgain20_db = $&t0db"
alterparam i20 = 0
alterparam v100 = 1
reset
ac dec 50 1 100meg
let tv = -v(c100a)/v(c100b)
alterparam v100 = 0
alterparam i100 = 1
reset
ac dec 50 1 100meg
let ti = (1 + i(vinj100))/(-i(vinj100))
let tv = ac5.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fcross when tdb=0 fall=1
meas ac phcross find tph at=fcross
meas ac t0db find tdb at=1
let pm = 180 + phcross
echo "pm_deg = $&pm"
echo "ugf100_hz = $&fcross"
echo "dcgain100_db = $&t0db"
alterparam i100 = 0
.endc
.end
