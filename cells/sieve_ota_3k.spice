.subckt sieve_ota_3k INP INN OUTP OUTN CMC IB VDD VSS
* bias input and tail
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode0b diode0_1 IB diode0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode0c diode0_2 IB diode0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode0d diode0_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode1a IB IB diode1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode1b diode1_1 IB diode1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode1c diode1_2 IB diode1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode1d diode1_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode2a IB IB diode2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode2b diode2_1 IB diode2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode2c diode2_2 IB diode2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode2d diode2_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode3a IB IB diode3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode3b diode3_1 IB diode3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode3c diode3_2 IB diode3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode3d diode3_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode4a IB IB diode4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode4b diode4_1 IB diode4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode4c diode4_2 IB diode4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode4d diode4_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode5a IB IB diode5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode5b diode5_1 IB diode5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode5c diode5_2 IB diode5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode5d diode5_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode6a IB IB diode6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode6b diode6_1 IB diode6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode6c diode6_2 IB diode6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode6d diode6_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode7a IB IB diode7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode7b diode7_1 IB diode7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode7c diode7_2 IB diode7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode7d diode7_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode8a IB IB diode8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode8b diode8_1 IB diode8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode8c diode8_2 IB diode8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode8d diode8_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode9a IB IB diode9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode9b diode9_1 IB diode9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode9c diode9_2 IB diode9_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode9d diode9_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode10a IB IB diode10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode10b diode10_1 IB diode10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode10c diode10_2 IB diode10_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode10d diode10_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode11a IB IB diode11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode11b diode11_1 IB diode11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode11c diode11_2 IB diode11_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode11d diode11_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode12a IB IB diode12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode12b diode12_1 IB diode12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode12c diode12_2 IB diode12_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode12d diode12_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode13a IB IB diode13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode13b diode13_1 IB diode13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode13c diode13_2 IB diode13_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode13d diode13_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode14a IB IB diode14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode14b diode14_1 IB diode14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode14c diode14_2 IB diode14_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode14d diode14_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode15a IB IB diode15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode15b diode15_1 IB diode15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode15c diode15_2 IB diode15_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xdiode15d diode15_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sixteen units take the 0.4 uA input at low overdrive
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail0b tail0_1 IB tail0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail0c tail0_2 IB tail0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail0d tail0_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail1b tail1_1 IB tail1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail1c tail1_2 IB tail1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail1d tail1_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail2b tail2_1 IB tail2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail2c tail2_2 IB tail2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail2d tail2_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail3b tail3_1 IB tail3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail3c tail3_2 IB tail3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail3d tail3_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail4b tail4_1 IB tail4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail4c tail4_2 IB tail4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail4d tail4_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail5b tail5_1 IB tail5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail5c tail5_2 IB tail5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail5d tail5_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail6b tail6_1 IB tail6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail6c tail6_2 IB tail6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail6d tail6_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail7b tail7_1 IB tail7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail7c tail7_2 IB tail7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail7d tail7_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail8a tail IB tail8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail8b tail8_1 IB tail8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail8c tail8_2 IB tail8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail8d tail8_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail9a tail IB tail9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail9b tail9_1 IB tail9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail9c tail9_2 IB tail9_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail9d tail9_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail10a tail IB tail10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail10b tail10_1 IB tail10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail10c tail10_2 IB tail10_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail10d tail10_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail11a tail IB tail11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail11b tail11_1 IB tail11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail11c tail11_2 IB tail11_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail11d tail11_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail12a tail IB tail12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail12b tail12_1 IB tail12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail12c tail12_2 IB tail12_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail12d tail12_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail13a tail IB tail13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail13b tail13_1 IB tail13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail13c tail13_2 IB tail13_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail13d tail13_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail14a tail IB tail14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail14b tail14_1 IB tail14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail14c tail14_2 IB tail14_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail14d tail14_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail15a tail IB tail15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail15b tail15_1 IB tail15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail15c tail15_2 IB tail15_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail15d tail15_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail16a tail IB tail16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail16b tail16_1 IB tail16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail16c tail16_2 IB tail16_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail16d tail16_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail17a tail IB tail17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail17b tail17_1 IB tail17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail17c tail17_2 IB tail17_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail17d tail17_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail18a tail IB tail18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail18b tail18_1 IB tail18_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail18c tail18_2 IB tail18_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail18d tail18_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail19a tail IB tail19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail19b tail19_1 IB tail19_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail19c tail19_2 IB tail19_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail19d tail19_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail20a tail IB tail20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail20b tail20_1 IB tail20_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail20c tail20_2 IB tail20_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail20d tail20_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail21a tail IB tail21_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail21b tail21_1 IB tail21_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail21c tail21_2 IB tail21_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail21d tail21_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail22a tail IB tail22_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail22b tail22_1 IB tail22_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail22c tail22_2 IB tail22_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail22d tail22_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail23a tail IB tail23_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail23b tail23_1 IB tail23_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail23c tail23_2 IB tail23_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail23d tail23_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail24a tail IB tail24_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail24b tail24_1 IB tail24_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail24c tail24_2 IB tail24_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail24d tail24_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail25a tail IB tail25_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail25b tail25_1 IB tail25_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail25c tail25_2 IB tail25_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA
xtail25d tail25_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 26 units, 0.65 uA

* input pair at the bias core density
xinpa mp INP inp_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.44 l=19 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ 0.325 uA at the bias core current density, area for pair matching
xinpb inp_1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.44 l=19 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ 0.325 uA at the bias core current density, area for pair matching
xinna mn INN inn_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.44 l=19 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ 0.325 uA at the bias core current density, area for pair matching
xinnb inn_1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.44 l=19 nf=1 ad=0.7076 as=0.7076 pd=5.46 ps=5.46 $ 0.325 uA at the bias core current density, area for pair matching

* division mirrors, 8 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp0b dp0_1 mp dp0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp0c dp0_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp1b dp1_1 mp dp1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp1c dp1_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp2a mp mp dp2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp2b dp2_1 mp dp2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp2c dp2_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp3a mp mp dp3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp3b dp3_1 mp dp3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp3c dp3_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp4a mp mp dp4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp4b dp4_1 mp dp4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp4c dp4_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp5a mp mp dp5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp5b dp5_1 mp dp5_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp5c dp5_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp6a mp mp dp6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp6b dp6_1 mp dp6_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp6c dp6_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp7a mp mp dp7_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp7b dp7_1 mp dp7_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdp7c dp7_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xopb op_1 mp op_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xopc op_2 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn0b dn0_1 mn dn0_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn0c dn0_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn1b dn1_1 mn dn1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn1c dn1_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn2a mn mn dn2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn2b dn2_1 mn dn2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn2c dn2_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn3a mn mn dn3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn3b dn3_1 mn dn3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn3c dn3_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn4a mn mn dn4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn4b dn4_1 mn dn4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn4c dn4_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn5a mn mn dn5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn5b dn5_1 mn dn5_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn5c dn5_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn6a mn mn dn6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn6b dn6_1 mn dn6_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn6c dn6_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn7a mn mn dn7_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn7b dn7_1 mn dn7_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xdn7c dn7_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xonb on_1 mn on_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching
xonc on_2 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=19 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ one eighth of 0.325 uA, long for mirror matching

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output so that the common-mode sources, at full cmfb
* swing, can still lift the outputs with the load transconductor off. this keeps the section
* from latching with its outputs low.
* each sink unit is twice the bias unit length for output resistance, and its width is set to carry the unit current
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 60 nA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmpb cmp_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 60 nA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 60 nA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmnb cmn_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 60 nA at 0.2 uA in the cmfb diode, stacked for output resistance
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0b sinkp0_1 IB sinkp0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0c sinkp0_2 IB sinkp0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0d sinkp0_3 IB sinkp0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0e sinkp0_4 IB sinkp0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0f sinkp0_5 IB sinkp0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0g sinkp0_6 IB sinkp0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp0h sinkp0_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0b sinkn0_1 IB sinkn0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0c sinkn0_2 IB sinkn0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0d sinkn0_3 IB sinkn0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0e sinkn0_4 IB sinkn0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0f sinkn0_5 IB sinkn0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0g sinkn0_6 IB sinkn0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn0h sinkn0_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1b sinkp1_1 IB sinkp1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1c sinkp1_2 IB sinkp1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1d sinkp1_3 IB sinkp1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1e sinkp1_4 IB sinkp1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1f sinkp1_5 IB sinkp1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1g sinkp1_6 IB sinkp1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp1h sinkp1_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1b sinkn1_1 IB sinkn1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1c sinkn1_2 IB sinkn1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1d sinkn1_3 IB sinkn1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1e sinkn1_4 IB sinkn1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1f sinkn1_5 IB sinkn1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1g sinkn1_6 IB sinkn1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn1h sinkn1_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2b sinkp2_1 IB sinkp2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2c sinkp2_2 IB sinkp2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2d sinkp2_3 IB sinkp2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2e sinkp2_4 IB sinkp2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2f sinkp2_5 IB sinkp2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2g sinkp2_6 IB sinkp2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp2h sinkp2_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2b sinkn2_1 IB sinkn2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2c sinkn2_2 IB sinkn2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2d sinkn2_3 IB sinkn2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2e sinkn2_4 IB sinkn2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2f sinkn2_5 IB sinkn2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2g sinkn2_6 IB sinkn2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn2h sinkn2_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3b sinkp3_1 IB sinkp3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3c sinkp3_2 IB sinkp3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3d sinkp3_3 IB sinkp3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3e sinkp3_4 IB sinkp3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3f sinkp3_5 IB sinkp3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3g sinkp3_6 IB sinkp3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkp3h sinkp3_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3b sinkn3_1 IB sinkn3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3c sinkn3_2 IB sinkn3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3d sinkn3_3 IB sinkn3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3e sinkn3_4 IB sinkn3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3f sinkn3_5 IB sinkn3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3g sinkn3_6 IB sinkn3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
xsinkn3h sinkn3_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ four units, 0.1 uA, the mirror output and 1.5 times as much again
.ends
