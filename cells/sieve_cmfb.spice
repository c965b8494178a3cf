.subckt sieve_cmfb OUTP OUTN VREF CMC IB VDD VSS
* bias input and tails
xdiode0 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units take 2 I_ref
xdiode1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode2 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode3 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode4 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode5 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode6 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode7 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtaila0 taila IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, I_ref for each sensing pair
xtaila1 taila IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtaila2 taila IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtaila3 taila IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailb0 tailb IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailb1 tailb IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailb2 tailb IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailb3 tailb IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
xcmca CMC CMC cmc_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.299 as=1.299 pd=9.54 ps=9.54 $ I_ref, reference for every common-mode source
xcmcb cmc_1 CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.299 as=1.299 pd=9.54 ps=9.54
xsensea sense sense sense_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.299 as=1.299 pd=9.54 ps=9.54 $ matches the CMC diode so both pairs see equal Vds
xsenseb sense_1 sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 nf=1 ad=1.299 as=1.299 pd=9.54 ps=9.54
.ends
