.subckt sieve_lowpass_100k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_100k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_100k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55 $ three per output, 100 kHz at typical with the gate capacitors below
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=35.55 l=35.55

* gate capacitance that ignores the MIM corner, so this node moves less than the 20 kHz one and
* cancels the TIA's residual droop at slow and lift at fast
xcfixp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 31 um2 of inverted gate, about 0.26 pF, 3 % of the node
xcfixn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* wire-load estimates, to go once drawn
cwirep OUTP VSS 50f
cwiren OUTN VSS 50f
.ends
