.subckt sieve_cmfb OUTP OUTN VREF CMC IB VDD VSS
* bias input and tails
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
xtaila0a taila IB taila0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila0b taila0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila1a taila IB taila1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila1b taila1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila2a taila IB taila2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila2b taila2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila3a taila IB taila3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtaila3b taila3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb0a tailb IB tailb0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb0b tailb0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb1a tailb IB tailb1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb1b tailb1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb2a tailb IB tailb2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb2b tailb2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb3a tailb IB tailb3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA
xtailb3b tailb3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, 0.2 uA

* sensing pairs
xsensep sense OUTP taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ bias core unit at half current, linear over 0.1 V
xrefp CMC VREF taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ bias core unit at half current, linear over 0.1 V
xsensen sense OUTN tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ bias core unit at half current, linear over 0.1 V
xrefn CMC VREF tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ bias core unit at half current, linear over 0.1 V

* diode loads
xcmca CMC CMC cmc_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ 0.2 uA, reference for every common-mode source
xcmcb cmc_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ 0.2 uA, reference for every common-mode source
xsensea sense sense sense_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ matches the CMC diode so both pairs see equal Vds
xsenseb sense_1 sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ matches the CMC diode so both pairs see equal Vds
.ends
