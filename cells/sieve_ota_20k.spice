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

* output mirrors, 2 to 3
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ half the input current, the 2:1 mirror's W/L at L = 15 so that the pole of five stacks stays near 11 fc
xdp0b dp0_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdp1b dp1_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop0a OUTP mp op0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop0b op0_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop1a OUTP mp op1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop1b op1_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop2a OUTP mp op2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xop2b op2_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn0b dn0_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xdn1b dn1_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon0a OUTN mn on0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon0b on0_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon1a OUTN mn on1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon1b on1_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon2a OUTN mn on2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xon2b on2_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmp0a OUTP CMC cmp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02 $ sink current less the mirror output at I_ref in the cmfb diode, in its width bin and at its L per device
xcmp0b cmp0_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmp1a OUTP CMC cmp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmp1b cmp1_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmp2a OUTP CMC cmp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmp2b cmp2_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn0a OUTN CMC cmn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn0b cmn0_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn1a OUTN CMC cmn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn1b cmn1_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn2a OUTN CMC cmn2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
xcmn2b cmn2_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.72 l=8 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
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
xsinkp7a OUTP IB sinkp7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp7b sinkp7_1 IB sinkp7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp7c sinkp7_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp8a OUTP IB sinkp8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp8b sinkp8_1 IB sinkp8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp8c sinkp8_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp9a OUTP IB sinkp9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp9b sinkp9_1 IB sinkp9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp9c sinkp9_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp10a OUTP IB sinkp10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp10b sinkp10_1 IB sinkp10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp10c sinkp10_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp11a OUTP IB sinkp11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp11b sinkp11_1 IB sinkp11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp11c sinkp11_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp12a OUTP IB sinkp12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp12b sinkp12_1 IB sinkp12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp12c sinkp12_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp13a OUTP IB sinkp13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp13b sinkp13_1 IB sinkp13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp13c sinkp13_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp14a OUTP IB sinkp14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp14b sinkp14_1 IB sinkp14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp14c sinkp14_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp15a OUTP IB sinkp15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp15b sinkp15_1 IB sinkp15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp15c sinkp15_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp16a OUTP IB sinkp16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp16b sinkp16_1 IB sinkp16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp16c sinkp16_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp17a OUTP IB sinkp17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp17b sinkp17_1 IB sinkp17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp17c sinkp17_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp18a OUTP IB sinkp18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp18b sinkp18_1 IB sinkp18_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp18c sinkp18_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp19a OUTP IB sinkp19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp19b sinkp19_1 IB sinkp19_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp19c sinkp19_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp20a OUTP IB sinkp20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp20b sinkp20_1 IB sinkp20_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp20c sinkp20_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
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
xsinkn7a OUTN IB sinkn7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn7b sinkn7_1 IB sinkn7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn7c sinkn7_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn8a OUTN IB sinkn8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn8b sinkn8_1 IB sinkn8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn8c sinkn8_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn9a OUTN IB sinkn9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn9b sinkn9_1 IB sinkn9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn9c sinkn9_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn10a OUTN IB sinkn10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn10b sinkn10_1 IB sinkn10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn10c sinkn10_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn11a OUTN IB sinkn11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn11b sinkn11_1 IB sinkn11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn11c sinkn11_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn12a OUTN IB sinkn12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn12b sinkn12_1 IB sinkn12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn12c sinkn12_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn13a OUTN IB sinkn13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn13b sinkn13_1 IB sinkn13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn13c sinkn13_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn14a OUTN IB sinkn14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn14b sinkn14_1 IB sinkn14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn14c sinkn14_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn15a OUTN IB sinkn15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn15b sinkn15_1 IB sinkn15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn15c sinkn15_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn16a OUTN IB sinkn16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn16b sinkn16_1 IB sinkn16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn16c sinkn16_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn17a OUTN IB sinkn17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn17b sinkn17_1 IB sinkn17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn17c sinkn17_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn18a OUTN IB sinkn18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn18b sinkn18_1 IB sinkn18_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn18c sinkn18_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn19a OUTN IB sinkn19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn19b sinkn19_1 IB sinkn19_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn19c sinkn19_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn20a OUTN IB sinkn20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn20b sinkn20_1 IB sinkn20_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn20c sinkn20_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends
