.subckt sieve_ota_20k INP INN OUTP OUTN CMC IB VDD VSS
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

* division mirrors, 2 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdp0b dp0_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdp1b dp1_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xopb op_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdn0b dn0_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xdn1b dn1_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc
xonb on_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.1 uA, half of 0.2 uA, pole at 11 fc

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.24 l=8 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmpb cmp_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.24 l=8 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.24 l=8 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ sink current less the mirror output at 0.2 uA in the cmfb diode
xcmnb cmn_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.24 l=8 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 $ sink current less the mirror output at 0.2 uA in the cmfb diode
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
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp3b sinkp3_1 IB sinkp3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp3c sinkp3_2 IB sinkp3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp3d sinkp3_3 IB sinkp3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp3e sinkp3_4 IB sinkp3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp3f sinkp3_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4a OUTP IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4b sinkp4_1 IB sinkp4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4c sinkp4_2 IB sinkp4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4d sinkp4_3 IB sinkp4_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4e sinkp4_4 IB sinkp4_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp4f sinkp4_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5a OUTP IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5b sinkp5_1 IB sinkp5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5c sinkp5_2 IB sinkp5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5d sinkp5_3 IB sinkp5_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5e sinkp5_4 IB sinkp5_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp5f sinkp5_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6a OUTP IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6b sinkp6_1 IB sinkp6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6c sinkp6_2 IB sinkp6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6d sinkp6_3 IB sinkp6_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6e sinkp6_4 IB sinkp6_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkp6f sinkp6_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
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
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn3b sinkn3_1 IB sinkn3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn3c sinkn3_2 IB sinkn3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn3d sinkn3_3 IB sinkn3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn3e sinkn3_4 IB sinkn3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn3f sinkn3_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4a OUTN IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4b sinkn4_1 IB sinkn4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4c sinkn4_2 IB sinkn4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4d sinkn4_3 IB sinkn4_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4e sinkn4_4 IB sinkn4_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn4f sinkn4_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5a OUTN IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5b sinkn5_1 IB sinkn5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5c sinkn5_2 IB sinkn5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5d sinkn5_3 IB sinkn5_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5e sinkn5_4 IB sinkn5_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn5f sinkn5_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6a OUTN IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6b sinkn6_1 IB sinkn6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6c sinkn6_2 IB sinkn6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6d sinkn6_3 IB sinkn6_4 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6e sinkn6_4 IB sinkn6_5 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
xsinkn6f sinkn6_5 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=20 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 25 nA units, about twice the mirror output, six long for output resistance
.ends
