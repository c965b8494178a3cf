.subckt sieve_ota_3k INP INN OUTP OUTN CMC IB VDD VSS
* bias input and tail
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode0b diode0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode1a IB IB diode1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode1b diode1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode2a IB IB diode2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode2b diode2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode3a IB IB diode3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode3b diode3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode4a IB IB diode4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode4b diode4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode5a IB IB diode5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode5b diode5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode6a IB IB diode6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode6b diode6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode7a IB IB diode7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xdiode7b diode7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight 50 nA units take the 0.4 uA input
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail0b tail0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail1b tail1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail2b tail2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail3b tail3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail4b tail4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail5b tail5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail6b tail6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device
xtail7b tail7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units, 0.4 uA, 0.2 uA for each input device

* input pair, copies of the bias core device at its current
xinp0 mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, so gm tracks 1/R in every corner
xinn0 mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, so gm tracks 1/R in every corner

* division mirrors, 5 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp0b dp0_1 mp dp0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp0c dp0_2 mp dp0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp0d dp0_3 mp dp0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp0e dp0_4 mp dp0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp0f dp0_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1b dp1_1 mp dp1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1c dp1_2 mp dp1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1d dp1_3 mp dp1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1e dp1_4 mp dp1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp1f dp1_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2a mp mp dp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2b dp2_1 mp dp2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2c dp2_2 mp dp2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2d dp2_3 mp dp2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2e dp2_4 mp dp2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp2f dp2_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3a mp mp dp3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3b dp3_1 mp dp3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3c dp3_2 mp dp3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3d dp3_3 mp dp3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3e dp3_4 mp dp3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp3f dp3_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4a mp mp dp4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4b dp4_1 mp dp4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4c dp4_2 mp dp4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4d dp4_3 mp dp4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4e dp4_4 mp dp4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdp4f dp4_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xopb op_1 mp op_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xopc op_2 mp op_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xopd op_3 mp op_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xope op_4 mp op_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xopf op_5 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0b dn0_1 mn dn0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0c dn0_2 mn dn0_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0d dn0_3 mn dn0_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0e dn0_4 mn dn0_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn0f dn0_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1b dn1_1 mn dn1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1c dn1_2 mn dn1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1d dn1_3 mn dn1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1e dn1_4 mn dn1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn1f dn1_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2a mn mn dn2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2b dn2_1 mn dn2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2c dn2_2 mn dn2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2d dn2_3 mn dn2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2e dn2_4 mn dn2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn2f dn2_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3a mn mn dn3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3b dn3_1 mn dn3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3c dn3_2 mn dn3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3d dn3_3 mn dn3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3e dn3_4 mn dn3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn3f dn3_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4a mn mn dn4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4b dn4_1 mn dn4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4c dn4_2 mn dn4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4d dn4_3 mn dn4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4e dn4_4 mn dn4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xdn4f dn4_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xonb on_1 mn on_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xonc on_2 mn on_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xond on_3 mn on_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xone on_4 mn on_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections
xonf on_5 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=19.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 40 nA, one fifth of 0.2 uA, long so the pole sits at 11 fc like the other sections

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmpb cmp_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmnb cmn_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp0b sinkp0_1 IB sinkp0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp0c sinkp0_2 IB sinkp0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp0d sinkp0_3 IB sinkp0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp0e sinkp0_4 IB sinkp0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp0f sinkp0_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1b sinkp1_1 IB sinkp1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1c sinkp1_2 IB sinkp1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1d sinkp1_3 IB sinkp1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1e sinkp1_4 IB sinkp1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp1f sinkp1_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2b sinkp2_1 IB sinkp2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2c sinkp2_2 IB sinkp2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2d sinkp2_3 IB sinkp2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2e sinkp2_4 IB sinkp2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp2f sinkp2_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0b sinkn0_1 IB sinkn0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0c sinkn0_2 IB sinkn0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0d sinkn0_3 IB sinkn0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0e sinkn0_4 IB sinkn0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn0f sinkn0_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1b sinkn1_1 IB sinkn1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1c sinkn1_2 IB sinkn1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1d sinkn1_3 IB sinkn1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1e sinkn1_4 IB sinkn1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn1f sinkn1_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2b sinkn2_1 IB sinkn2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2c sinkn2_2 IB sinkn2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2d sinkn2_3 IB sinkn2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2e sinkn2_4 IB sinkn2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn2f sinkn2_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
.ends
