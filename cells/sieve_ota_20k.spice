.subckt sieve_ota_20k INP INN OUTP OUTN CMC IB VDD VSS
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
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail0b tail0_1 IB tail0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail0c tail0_2 IB tail0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail0d tail0_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail1b tail1_1 IB tail1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail1c tail1_2 IB tail1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail1d tail1_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail2b tail2_1 IB tail2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail2c tail2_2 IB tail2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail2d tail2_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail3b tail3_1 IB tail3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail3c tail3_2 IB tail3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail3d tail3_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail4b tail4_1 IB tail4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail4c tail4_2 IB tail4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail4d tail4_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail5b tail5_1 IB tail5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail5c tail5_2 IB tail5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail5d tail5_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail6b tail6_1 IB tail6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail6c tail6_2 IB tail6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail6d tail6_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail7b tail7_1 IB tail7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail7c tail7_2 IB tail7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail7d tail7_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail8a tail IB tail8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail8b tail8_1 IB tail8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail8c tail8_2 IB tail8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail8d tail8_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail9a tail IB tail9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail9b tail9_1 IB tail9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail9c tail9_2 IB tail9_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail9d tail9_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail10a tail IB tail10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail10b tail10_1 IB tail10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail10c tail10_2 IB tail10_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail10d tail10_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail11a tail IB tail11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail11b tail11_1 IB tail11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail11c tail11_2 IB tail11_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail11d tail11_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail12a tail IB tail12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail12b tail12_1 IB tail12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail12c tail12_2 IB tail12_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail12d tail12_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail13a tail IB tail13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail13b tail13_1 IB tail13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail13c tail13_2 IB tail13_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail13d tail13_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail14a tail IB tail14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail14b tail14_1 IB tail14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail14c tail14_2 IB tail14_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail14d tail14_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail15a tail IB tail15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail15b tail15_1 IB tail15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail15c tail15_2 IB tail15_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail15d tail15_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail16a tail IB tail16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail16b tail16_1 IB tail16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail16c tail16_2 IB tail16_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail16d tail16_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail17a tail IB tail17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail17b tail17_1 IB tail17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail17c tail17_2 IB tail17_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA
xtail17d tail17_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 18 units, 0.45 uA

* input pair at the bias core density
xinpa mp INP inp_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.69 l=19 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 $ 0.225 uA at the bias core current density, area for pair matching
xinpb inp_1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.69 l=19 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 $ 0.225 uA at the bias core current density, area for pair matching
xinna mn INN inn_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.69 l=19 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 $ 0.225 uA at the bias core current density, area for pair matching
xinnb inn_1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.69 l=19 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96 $ 0.225 uA at the bias core current density, area for pair matching

* division mirrors, 2 to 1
xdp0a mp mp dp0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdp0b dp0_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdp1a mp mp dp1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdp1b dp1_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xopa OUTP mp op_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xopb op_1 mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdn0a mn mn dn0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdn0b dn0_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdn1a mn mn dn1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xdn1b dn1_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xona OUTN mn on_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching
xonb on_1 mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=14 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of 0.225 uA, long for mirror matching

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output so that the common-mode sources, at full cmfb
* swing, can still lift the outputs with the load transconductor off. this keeps the section
* from latching with its outputs low.
* each sink unit is twice the bias unit length for output resistance, and its width is set to carry the unit current
xcmpa OUTP CMC cmp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.35 l=8 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ 0.11 uA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmpb cmp_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.35 l=8 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ 0.11 uA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmna OUTN CMC cmn_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.35 l=8 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ 0.11 uA at 0.2 uA in the cmfb diode, stacked for output resistance
xcmnb cmn_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.35 l=8 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ 0.11 uA at 0.2 uA in the cmfb diode, stacked for output resistance
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0b sinkp0_1 IB sinkp0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0c sinkp0_2 IB sinkp0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0d sinkp0_3 IB sinkp0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0e sinkp0_4 IB sinkp0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0f sinkp0_5 IB sinkp0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0g sinkp0_6 IB sinkp0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp0h sinkp0_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0b sinkn0_1 IB sinkn0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0c sinkn0_2 IB sinkn0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0d sinkn0_3 IB sinkn0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0e sinkn0_4 IB sinkn0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0f sinkn0_5 IB sinkn0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0g sinkn0_6 IB sinkn0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn0h sinkn0_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1b sinkp1_1 IB sinkp1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1c sinkp1_2 IB sinkp1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1d sinkp1_3 IB sinkp1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1e sinkp1_4 IB sinkp1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1f sinkp1_5 IB sinkp1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1g sinkp1_6 IB sinkp1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp1h sinkp1_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1b sinkn1_1 IB sinkn1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1c sinkn1_2 IB sinkn1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1d sinkn1_3 IB sinkn1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1e sinkn1_4 IB sinkn1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1f sinkn1_5 IB sinkn1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1g sinkn1_6 IB sinkn1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn1h sinkn1_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2b sinkp2_1 IB sinkp2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2c sinkp2_2 IB sinkp2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2d sinkp2_3 IB sinkp2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2e sinkp2_4 IB sinkp2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2f sinkp2_5 IB sinkp2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2g sinkp2_6 IB sinkp2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp2h sinkp2_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2b sinkn2_1 IB sinkn2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2c sinkn2_2 IB sinkn2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2d sinkn2_3 IB sinkn2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2e sinkn2_4 IB sinkn2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2f sinkn2_5 IB sinkn2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2g sinkn2_6 IB sinkn2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn2h sinkn2_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3b sinkp3_1 IB sinkp3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3c sinkp3_2 IB sinkp3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3d sinkp3_3 IB sinkp3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3e sinkp3_4 IB sinkp3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3f sinkp3_5 IB sinkp3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3g sinkp3_6 IB sinkp3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp3h sinkp3_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3b sinkn3_1 IB sinkn3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3c sinkn3_2 IB sinkn3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3d sinkn3_3 IB sinkn3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3e sinkn3_4 IB sinkn3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3f sinkn3_5 IB sinkn3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3g sinkn3_6 IB sinkn3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn3h sinkn3_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4a OUTP IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4b sinkp4_1 IB sinkp4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4c sinkp4_2 IB sinkp4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4d sinkp4_3 IB sinkp4_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4e sinkp4_4 IB sinkp4_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4f sinkp4_5 IB sinkp4_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4g sinkp4_6 IB sinkp4_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp4h sinkp4_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4a OUTN IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4b sinkn4_1 IB sinkn4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4c sinkn4_2 IB sinkn4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4d sinkn4_3 IB sinkn4_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4e sinkn4_4 IB sinkn4_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4f sinkn4_5 IB sinkn4_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4g sinkn4_6 IB sinkn4_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn4h sinkn4_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5a OUTP IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5b sinkp5_1 IB sinkp5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5c sinkp5_2 IB sinkp5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5d sinkp5_3 IB sinkp5_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5e sinkp5_4 IB sinkp5_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5f sinkp5_5 IB sinkp5_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5g sinkp5_6 IB sinkp5_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp5h sinkp5_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5a OUTN IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5b sinkn5_1 IB sinkn5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5c sinkn5_2 IB sinkn5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5d sinkn5_3 IB sinkn5_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5e sinkn5_4 IB sinkn5_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5f sinkn5_5 IB sinkn5_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5g sinkn5_6 IB sinkn5_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn5h sinkn5_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6a OUTP IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6b sinkp6_1 IB sinkp6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6c sinkp6_2 IB sinkp6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6d sinkp6_3 IB sinkp6_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6e sinkp6_4 IB sinkp6_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6f sinkp6_5 IB sinkp6_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6g sinkp6_6 IB sinkp6_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp6h sinkp6_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6a OUTN IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6b sinkn6_1 IB sinkn6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6c sinkn6_2 IB sinkn6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6d sinkn6_3 IB sinkn6_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6e sinkn6_4 IB sinkn6_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6f sinkn6_5 IB sinkn6_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6g sinkn6_6 IB sinkn6_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn6h sinkn6_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7a OUTP IB sinkp7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7b sinkp7_1 IB sinkp7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7c sinkp7_2 IB sinkp7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7d sinkp7_3 IB sinkp7_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7e sinkp7_4 IB sinkp7_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7f sinkp7_5 IB sinkp7_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7g sinkp7_6 IB sinkp7_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp7h sinkp7_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7a OUTN IB sinkn7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7b sinkn7_1 IB sinkn7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7c sinkn7_2 IB sinkn7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7d sinkn7_3 IB sinkn7_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7e sinkn7_4 IB sinkn7_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7f sinkn7_5 IB sinkn7_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7g sinkn7_6 IB sinkn7_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn7h sinkn7_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8a OUTP IB sinkp8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8b sinkp8_1 IB sinkp8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8c sinkp8_2 IB sinkp8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8d sinkp8_3 IB sinkp8_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8e sinkp8_4 IB sinkp8_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8f sinkp8_5 IB sinkp8_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8g sinkp8_6 IB sinkp8_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkp8h sinkp8_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8a OUTN IB sinkn8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8b sinkn8_1 IB sinkn8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8c sinkn8_2 IB sinkn8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8d sinkn8_3 IB sinkn8_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8e sinkn8_4 IB sinkn8_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8f sinkn8_5 IB sinkn8_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8g sinkn8_6 IB sinkn8_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
xsinkn8h sinkn8_7 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.28 l=20 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ nine units, 0.225 uA, twice the mirror output
.ends
