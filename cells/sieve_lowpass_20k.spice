.subckt sieve_lowpass_20k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_20k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_20k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37 $ three per output, 20 kHz at typical with the 0.5 pF load
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=33.37 l=33.37

* wire-load estimates, to go once drawn
cwirep OUTP VSS 50f
cwiren OUTN VSS 50f
.ends
