.subckt sieve_lowpass_100k INP INN VREF OUTP OUTN IB1 IB2 IBC VDD VSS
xgm1 INP INN OUTP OUTN cmc IB1 VDD VSS sieve_ota_100k
* load transconductor, inputs crossed to act as a resistor
xgm2 OUTN OUTP OUTP OUTN cmc IB2 VDD VSS sieve_ota_100k
xcmfb OUTP OUTN VREF cmc IBC VDD VSS sieve_cmfb

* integrating capacitors
xcoutp0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners
xcoutp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners
xcoutp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners
xcoutn0 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners
xcoutn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners
xcoutn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=36.09 l=36.09 $ three per output, 100 kHz at typical, so the channel sits centred over the corners

* wire-load estimates, to go once drawn
cwirep OUTP VSS 50f
cwiren OUTN VSS 50f
.ends
