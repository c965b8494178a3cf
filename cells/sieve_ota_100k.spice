.subckt sieve_ota_100k INP INN OUTP OUTN CMC IB VDD VSS
* bias input and tail
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode0b diode0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode1a IB IB diode1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xdiode1b diode1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ two units take the 0.4 uA input at low overdrive
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail0b tail0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail1b tail1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail2b tail2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail3b tail3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtail4b tail4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ five units and a trim unit, 1.086 uA
xtailtrima tail IB tailtrim_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=20 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.086 uA, sets fc with the planned 8 pF
xtailtrimb tailtrim_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=20 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.086 uA, sets fc with the planned 8 pF

* input pair at the bias core density
xinpa OUTN INP inp_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.07 l=19 nf=1 ad=1.1803 as=1.1803 pd=8.72 ps=8.72 $ 0.543 uA at the bias core current density
xinpb inp_1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4.07 l=19 nf=1 ad=1.1803 as=1.1803 pd=8.72 ps=8.72 $ 0.543 uA at the bias core current density
xinna OUTP INN inn_1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.07 l=19 nf=1 ad=1.1803 as=1.1803 pd=8.72 ps=8.72 $ 0.543 uA at the bias core current density
xinnb inn_1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4.07 l=19 nf=1 ad=1.1803 as=1.1803 pd=8.72 ps=8.72 $ 0.543 uA at the bias core current density

* loads
xloadp OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.08 l=8 nf=1 ad=1.7632 as=1.7632 pd=12.74 ps=12.74 $ 2.71 times the cmfb diode, 0.543 uA
xloadn OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.08 l=8 nf=1 ad=1.7632 as=1.7632 pd=12.74 ps=12.74 $ 2.71 times the cmfb diode, 0.543 uA
.ends
