.subckt sieve_lowpass_20k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_20k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_20k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37 $ nine per output, 20 kHz at typical with the 0.5 pF load and the wire estimate
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp8 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn8 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37

* gate capacitance that ignores the MIM corner, so this node's fixed share matches the 3 kHz and 500 Hz sections'
xcfixp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 56 um2 of inverted gate, about 0.4 pF, so the fixed share is 10.4 % of the node
xcfixn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=8 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* wire-load estimates, to go once drawn
cwirep OUTP VSS 0.92p $ the drawn 3 kHz section's 650 fF times the half-perimeter of this one with its rows laid as there (580 x 605 um against 496 x 409 um), and 250 um of shielded met3 under met4 to the modulator at 0.26 fF/um
cwiren OUTN VSS 0.92p
.ends
