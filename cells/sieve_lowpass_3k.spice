.subckt sieve_lowpass_3k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_3k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_3k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53 $ eight per output, 3 kHz at typical with the 0.5 pF load and about 0.65 pF of drawn wiring
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutp7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53
xcoutn7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.53 l=33.53

* gate capacitance that ignores the MIM corner, so this node's fixed share matches the other sections
xcfixp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=12.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 120 um2 of inverted gate, about 1.0 pF
xcfixn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=12.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 120 um2 of inverted gate, about 1.0 pF
.ends
