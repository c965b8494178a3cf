field-sieve 500 Hz transconductor: output resistance, leakage and supply current
.include ../cells/sieve_bias.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_cmfb.spice

* xhigh_po coefficient, restored in the control block
.param xhigh_tc = 1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs*xhigh_tc} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.csparam xhigh_sheet = {xhigh_rs}
.option noopiter nodedamping

vdd vdd 0 {vdd}
vreference vref 0 0.9

.param code = 19
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
xbias trim4 trim3 trim2 trim1 trim0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c vdd 0 sieve_bias
vopa ibopa 0 0.6
v3k1 ib3k1 0 0.6
v3k2 ib3k2 0 0.6
v3kc ib3kc 0 0.6
v20k1 ib20k1 0 0.6
v20k2 ib20k2 0 0.6
v20kc ib20kc 0 0.6
v100k1 ib100k1 0 0.6
v100k2 ib100k2 0 0.6
v100kc ib100kc 0 0.6

* one transconductor with its inputs at the reference and its outputs held there, the cmfb
* sensing the held outputs so that its node sits at the balance the section has
vsupply vdd vdd_ota 0
xota vref vref heldp heldn cmc ib500_1 vdd_ota 0 sieve_ota_500
xcmfb heldp heldn vref cmc ib500_c vdd 0 sieve_cmfb
vheldp heldp_source 0 0.9
vheldn heldn_source 0 0.9
vsensep heldp heldp_source dc 0 ac 0.5
vsensen heldn heldn_source dc 0 ac -0.5
xnosectiona ib500_2 ib500_2 nosection 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnosectionb nosection ib500_2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
let tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam xhigh_tc = $&tcf
reset
op
let iref = -i(vsupply)
let idiv = @m.xota.xop_0.msky130_fd_pr__pfet_01v8_lvt[id]
let ibal = i(vsensep)
let isink = @m.xota.xcascp.msky130_fd_pr__nfet_01v8_lvt[id]
let isource = @m.xota.xcmp_0.msky130_fd_pr__pfet_01v8_lvt[id]
let tail = @m.xota.xtail0a.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_ratio = 4*tail/isink
let source_ratio = 4*tail/abs(isource)
let division = 4*tail/abs(idiv)
let iref_na = 4e9*tail
let cmfb_ua = 1e6*abs(@m.xcmfb.xcmca.msky130_fd_pr__pfet_01v8_lvt[id]) + 1e6*abs(@m.xcmfb.xsensea.msky130_fd_pr__pfet_01v8_lvt[id])
echo "I_ref $&iref_na nA, cmfb $&cmfb_ua uA"
echo "ratios to I_ref: division $&division, sink $&sink_ratio, source $&source_ratio"
let leak_pmos = @m.xota.xop_0.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xota.xcmp_0.msky130_fd_pr__pfet_01v8_lvt[ibd]
let leak_nmos = @m.xota.xcascp.msky130_fd_pr__nfet_01v8_lvt[ibd]
let leak_pct = 100*2*max(abs(leak_pmos), abs(leak_nmos))/abs(idiv)
let supply_ua = 1e6*abs(iref)
let idiv_na = 1e9*abs(idiv)
echo "divided branch $&idiv_na nA, transconductor supply $&supply_ua uA, held output takes $&ibal A"
echo "junction currents at one output: pmos $&leak_pmos A, nmos $&leak_nmos A, for two transconductors $&leak_pct % of the branch"
ac lin 1 1 1
let gout = real(i(vsensep) - i(vsensen))
let rout_node = 1e-9/(2*gout)
echo "one transconductor's differential output conductance $&gout S, node with two: $&rout_node GOhm"
.endc
.end
