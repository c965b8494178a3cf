.subckt sieve_lowpass_500 INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_500
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_500
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44 $ eight per output, 500 Hz at typical with the 0.5 pF load, the gate capacitor and the wire estimate
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutp7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44
xcoutn7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=32.44 l=32.44

* gate capacitance that ignores the MIM corner, so this node's fixed share matches the 20 kHz section's
xcfixp VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=11 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 88 um2 of inverted gate, about 0.7 pF, so the fixed share is 10.6 % of the node
xcfixn VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=11 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire-load estimates, to go once drawn: the drawn 3 kHz section's 0.5 pF scaled to this one, and the route to its modulator
cwirep OUTP VSS 0.75p
cwiren OUTN VSS 0.75p
.ends
