* macro under test
xdut iin vref trim4 trim3 trim2 trim1 trim0 out500p out500n out3p out3n out20p out20n out100p out100n vdd 0 field_sieve

* sensor body, its fluctuation current is the deck's own source
rsensor iin vref 10meg
csensor iin vref 10p
.include iin_pad.spice

* the TIA's virtual ground as a starting guess, because a cold start can settle on a false point
.nodeset v(iin)=0.9 v(xdut.vtia)=0.9

* reference through its source impedance
vreference vref_source 0 0.9
rreference vref_source vref 1k
creference vref 0 10n

* trim bits through 1 kohm
.param code = 16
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

* adc input loads
cload500p out500p 0 0.5p
cload500n out500n 0 0.5p
cload3p out3p 0 0.5p
cload3n out3n 0 0.5p
cload20p out20p 0 0.5p
cload20n out20n 0 0.5p
cload100p out100p 0 0.5p
cload100n out100n 0 0.5p

* ngspice drops the xhigh_po coefficient, so the control block scales the corner's sheet value from the temperature
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
