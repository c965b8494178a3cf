.subckt sieve_cmfb OUTP OUTN VREF CMC IB VDD VSS
* bias input and tails
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode0b diode0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode1a IB IB diode1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode1b diode1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xtailaa taila IB taila_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.2 uA
xtailab taila_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.2 uA
xtailba tailb IB tailb_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.2 uA
xtailbb tailb_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.2 uA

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
