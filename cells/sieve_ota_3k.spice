.subckt sieve_ota_3k INP INN OUTP OUTN CMC IB VDD VSS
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

* division mirrors, 5 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ one fifth of the input current, long so the mirror pole sits near 11 fc
xdp0b dp0_1 mp dp0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp0c dp0_2 mp dp0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp0d dp0_3 mp dp0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp0e dp0_4 mp dp0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp0f dp0_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1b dp1_1 mp dp1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1c dp1_2 mp dp1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1d dp1_3 mp dp1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1e dp1_4 mp dp1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp1f dp1_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2a mp mp dp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2b dp2_1 mp dp2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2c dp2_2 mp dp2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2d dp2_3 mp dp2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2e dp2_4 mp dp2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp2f dp2_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3a mp mp dp3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3b dp3_1 mp dp3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3c dp3_2 mp dp3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3d dp3_3 mp dp3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3e dp3_4 mp dp3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp3f dp3_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4a mp mp dp4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4b dp4_1 mp dp4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4c dp4_2 mp dp4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4d dp4_3 mp dp4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4e dp4_4 mp dp4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4f dp4_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xopb op_1 mp op_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xopc op_2 mp op_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xopd op_3 mp op_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xope op_4 mp op_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xopf op_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0b dn0_1 mn dn0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0c dn0_2 mn dn0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0d dn0_3 mn dn0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0e dn0_4 mn dn0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn0f dn0_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1b dn1_1 mn dn1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1c dn1_2 mn dn1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1d dn1_3 mn dn1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1e dn1_4 mn dn1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn1f dn1_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2a mn mn dn2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2b dn2_1 mn dn2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2c dn2_2 mn dn2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2d dn2_3 mn dn2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2e dn2_4 mn dn2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn2f dn2_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3a mn mn dn3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3b dn3_1 mn dn3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3c dn3_2 mn dn3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3d dn3_3 mn dn3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3e dn3_4 mn dn3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn3f dn3_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4a mn mn dn4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4b dn4_1 mn dn4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4c dn4_2 mn dn4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4d dn4_3 mn dn4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4e dn4_4 mn dn4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4f dn4_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xonb on_1 mn on_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xonc on_2 mn on_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xond on_3 mn on_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xone on_4 mn on_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xonf on_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14 $ sink current less the mirror output at I_ref in the cmfb diode, in its width bin and at its L per device
xcmpb cmp_1 CMC cmp_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmpc cmp_2 CMC cmp_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmpd cmp_3 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmnb cmn_1 CMC cmn_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmnc cmn_2 CMC cmn_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xcmnd cmn_3 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.28 l=8 nf=1 ad=0.9512 as=0.9512 pd=7.14 ps=7.14
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three quarters of a diode unit at its length, two per side for the ABBA layout, about twice the mirror output
xsinkp0b sinkp0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkp1b sinkp1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn0b sinkn0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xsinkn1b sinkn1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends
