.subckt sieve_cmfb OUTP OUTN VREF CMC IB VDD VSS
* bias input and tails
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units take 2 I_ref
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
xtaila0a taila IB taila0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, I_ref for each sensing pair
xtaila0b taila0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila1a taila IB taila1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila1b taila1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila2a taila IB taila2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila2b taila2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila3a taila IB taila3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtaila3b taila3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb0a tailb IB tailb0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb0b tailb0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb1a tailb IB tailb1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb1b tailb1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb2a tailb IB tailb2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb2b tailb2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb3a tailb IB tailb3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailb3b tailb3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sensing pairs
xsensepa sense OUTP taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63 $ the bias core device at half its current, in halves for the common-centroid layout, linear over 0.1 V
xsensepb sense OUTP taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xrefpa CMC VREF taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xrefpb CMC VREF taila VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xsensena sense OUTN tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xsensenb sense OUTN tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xrefna CMC VREF tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xrefnb CMC VREF tailb VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63

* diode loads
xcmc CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ I_ref, a single device in the width bin of every common-mode source, so their ratio holds over process and temperature
xsense sense sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ matches the CMC diode so both pairs see equal Vds
.ends
