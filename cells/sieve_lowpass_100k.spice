.subckt sieve_lowpass_100k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_100k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_100k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13 $ nine per output, 100 kHz at typical with the 0.5 pF load and the wire estimate
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutp8 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13
xcoutn8 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.13 l=36.13

* gate capacitance that ignores the MIM corner, so this node moves a little less than the 20 kHz one
* against the TIA's residual droop at slow and lift at fast
xcfixp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 68 um2 of inverted gate, about 0.5 pF, which leaves the fixed share under 11 % of the node
xcfixn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire-load estimates, to go once drawn
cwirep OUTP VSS 1.42p $ the drawn 3 kHz section's 650 fF times the half-perimeter of this one with its rows laid as there (472 x 1415 um against 496 x 409 um), and 250 um of shielded met3 under met4 to the modulator at 0.26 fF/um
cwiren OUTN VSS 1.42p
.ends
