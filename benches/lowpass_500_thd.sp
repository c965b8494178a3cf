field-sieve 500 Hz section distortion at 1 kHz and 0.2 uApp, behind the TIA
.include ../cells/sieve_bias.spice
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_tia.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_500.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.option noopiter nodedamping klu

vdd vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n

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

xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias
xtia iin vref vtia ibopa vdd 0 sieve_tia
xlowpass500 vtia vref vref out500p out500n ib500_1 ib500_2 ib500_c vdd 0 sieve_lowpass_500

* the other sections' bias inputs, each a diode as their transconductors present
xdiode3k1 ib3k1 ib3k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3k2 ib3k2 ib3k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3kc ib3kc ib3kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode20k1 ib20k1 ib20k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode20k2 ib20k2 ib20k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode20kc ib20kc ib20kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode100k1 ib100k1 ib100k1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode100k2 ib100k2 ib100k2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode100kc ib100kc ib100kc 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

rsensor iin vref 10meg
csensor iin vref 10p
isensor vref iin dc 0 sin(0 0.1u 1k)
.nodeset v(iin)=0.9 v(vtia)=0.9
cload500p out500p 0 0.5p
cload500n out500n 0 0.5p

.control
let tcf = 1 + (-1.47e-3 - 5e-7*2000)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset
save out500p out500n vtia vref
tran 5u 6m 0 5u
let d500 = v(out500p) - v(out500n)
let dtia = v(vtia) - v(vref)
fourier 1k d500 dtia
.endc
.end
