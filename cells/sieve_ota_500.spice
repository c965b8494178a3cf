.subckt sieve_ota_500 INP INN OUTP OUTN CMC IB VDD VSS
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

* division mirrors, 30 to 1 in series-parallel units
* five diode stacks of four units against one output stack of 24, so every unit runs at one current
* density. the ratio's sigma is 10.89 mV um/sqrt(24 um2) over 20 and 24 units, 0.67 mV, times gm/I
* of 6.5 /V, so 0.44 %.
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit of the division, in strong inversion for matching and no denser than the 20 kHz mirror for headroom
xdp0b dp0_1 mp dp0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp0c dp0_2 mp dp0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp0d dp0_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1b dp1_1 mp dp1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1c dp1_2 mp dp1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp1d dp1_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp2a mp mp dp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp2b dp2_1 mp dp2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp2c dp2_2 mp dp2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp2d dp2_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp3a mp mp dp3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp3b dp3_1 mp dp3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp3c dp3_2 mp dp3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp3d dp3_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp4a mp mp dp4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp4b dp4_1 mp dp4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp4c dp4_2 mp dp4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdp4d dp4_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_0 OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_1 op_1 mp op_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_2 op_2 mp op_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_3 op_3 mp op_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_4 op_4 mp op_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_5 op_5 mp op_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_6 op_6 mp op_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_7 op_7 mp op_8 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_8 op_8 mp op_9 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_9 op_9 mp op_10 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_10 op_10 mp op_11 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_11 op_11 mp op_12 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_12 op_12 mp op_13 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_13 op_13 mp op_14 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_14 op_14 mp op_15 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_15 op_15 mp op_16 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_16 op_16 mp op_17 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_17 op_17 mp op_18 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_18 op_18 mp op_19 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_19 op_19 mp op_20 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_20 op_20 mp op_21 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_21 op_21 mp op_22 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_22 op_22 mp op_23 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xop_23 op_23 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0b dn0_1 mn dn0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0c dn0_2 mn dn0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn0d dn0_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1b dn1_1 mn dn1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1c dn1_2 mn dn1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn1d dn1_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn2a mn mn dn2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn2b dn2_1 mn dn2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn2c dn2_2 mn dn2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn2d dn2_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn3a mn mn dn3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn3b dn3_1 mn dn3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn3c dn3_2 mn dn3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn3d dn3_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn4a mn mn dn4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn4b dn4_1 mn dn4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn4c dn4_2 mn dn4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdn4d dn4_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_0 OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_1 on_1 mn on_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_2 on_2 mn on_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_3 on_3 mn on_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_4 on_4 mn on_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_5 on_5 mn on_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_6 on_6 mn on_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_7 on_7 mn on_8 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_8 on_8 mn on_9 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_9 on_9 mn on_10 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_10 on_10 mn on_11 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_11 on_11 mn on_12 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_12 on_12 mn on_13 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_13 on_13 mn on_14 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_14 on_14 mn on_15 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_15 on_15 mn on_16 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_16 on_16 mn on_17 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_17 on_17 mn on_18 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_18 on_18 mn on_19 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_19 on_19 mn on_20 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_20 on_20 mn on_21 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_21 on_21 mn on_22 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_22 on_22 mn on_23 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xon_23 on_23 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sink cascode bias
* a stack from each mirror sums to 2 I_ref/5 whatever the input, so the cascodes
* stay biased when the common-mode loop is railed
xvbpa vb mp vbp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a copy of one diode stack, I_ref/5
xvbpb vbp_1 mp vbp_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbpc vbp_2 mp vbp_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbpd vbp_3 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbna vb mn vbn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbnb vbn_1 mn vbn_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbnc vbn_2 mn vbn_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbnd vbn_3 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvbtop vb vb vbm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near the cascode's current density, so the sinks sit at about the lower diode's Vgs
xvbbot vbm vbm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sources and cascoded sinks
* the sinks take five times the mirror output and the sources, units of the cmfb diode, the rest,
* so the common mode settles at the reference by ratio alone. 7 units rather than the ideal 7.5,
* since the sink stack carries about 2 % over its share of the bias diode and the sources 2 % under.
xcmp_0 OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ the cmfb diode's unit, seven in series for I_ref/7
xcmp_1 cmp_1 CMC cmp_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmp_2 cmp_2 CMC cmp_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmp_3 cmp_3 CMC cmp_4 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmp_4 cmp_4 CMC cmp_5 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmp_5 cmp_5 CMC cmp_6 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmp_6 cmp_6 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_0 OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_1 cmn_1 CMC cmn_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_2 cmn_2 CMC cmn_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_3 cmn_3 CMC cmn_4 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_4 cmn_4 CMC cmn_5 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_5 cmn_5 CMC cmn_6 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcmn_6 cmn_6 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
xcascp OUTP vb sinkp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, lifts the output resistance past 100/Gm
xcascn OUTN vb sinkn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkpa sinkp IB sinkp_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three diode units in series, I_ref/6
xsinkpb sinkp_1 IB sinkp_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkpc sinkp_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkna sinkn IB sinkn_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinknb sinkn_1 IB sinkn_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinknc sinkn_2 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
