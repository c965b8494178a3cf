.subckt sieve_ota_20k INP INN OUTP OUTN CMC IB VDD VSS
* bias input and tail
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units take 2 I_ref, W/L of a single L = 20 device at four times its area for matching
xdiode0b diode0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode1a IB IB diode1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode1b diode1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2a IB IB diode2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2b diode2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3a IB IB diode3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3b diode3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode4a IB IB diode4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode4b diode4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode5a IB IB diode5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode5b diode5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode6a IB IB diode6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode6b diode6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode7a IB IB diode7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode7b diode7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, one I_ref for each input device
xtail0b tail0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail1b tail1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2b tail2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3b tail3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4b tail4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5b tail5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6b tail6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7b tail7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, copies of the bias core device at its current
xinp0a mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63 $ the bias core device at its current, in halves for the common-centroid layout, so gm tracks 1/R
xinp0b mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn0a mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn0b mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63

* division mirrors, 2 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half the input current, long so the mirror pole sits near 11 fc
xdp0b dp0_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1b dp1_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xopb op_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0b dn0_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1b dn1_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xonb on_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02 $ sink current less the mirror output at I_ref in the cmfb diode, in its width bin and at its L per device
xcmpb cmp_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmnb cmn_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ half a diode unit each, about twice the mirror output
xsinkp0b sinkp0_1 IB sinkp0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp0c sinkp0_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp1b sinkp1_1 IB sinkp1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp1c sinkp1_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp2b sinkp2_1 IB sinkp2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp2c sinkp2_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp3b sinkp3_1 IB sinkp3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp3c sinkp3_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp4a OUTP IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp4b sinkp4_1 IB sinkp4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp4c sinkp4_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp5a OUTP IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp5b sinkp5_1 IB sinkp5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp5c sinkp5_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp6a OUTP IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp6b sinkp6_1 IB sinkp6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp6c sinkp6_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn0b sinkn0_1 IB sinkn0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn0c sinkn0_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn1b sinkn1_1 IB sinkn1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn1c sinkn1_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn2b sinkn2_1 IB sinkn2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn2c sinkn2_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn3b sinkn3_1 IB sinkn3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn3c sinkn3_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn4a OUTN IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn4b sinkn4_1 IB sinkn4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn4c sinkn4_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn5a OUTN IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn5b sinkn5_1 IB sinkn5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn5c sinkn5_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn6a OUTN IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn6b sinkn6_1 IB sinkn6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn6c sinkn6_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends
