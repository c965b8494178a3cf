.subckt sieve_ota_100k INP INN OUTP OUTN CMC IB VDD VSS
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
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail0b tail0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail1b tail1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail2b tail2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail3b tail3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail4b tail4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail5b tail5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail6b tail6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail7b tail7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail8a tail IB tail8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail8b tail8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail9a tail IB tail9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail9b tail9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail10a tail IB tail10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail10b tail10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail11a tail IB tail11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail11b tail11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail12a tail IB tail12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail12b tail12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail13a tail IB tail13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail13b tail13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail14a tail IB tail14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail14b tail14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail15a tail IB tail15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail15b tail15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail16a tail IB tail16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail16b tail16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail17a tail IB tail17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail17b tail17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail18a tail IB tail18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail18b tail18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail19a tail IB tail19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail19b tail19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail20a tail IB tail20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail20b tail20_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail21a tail IB tail21_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail21b tail21_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail22a tail IB tail22_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail22b tail22_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail23a tail IB tail23_1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device
xtail23b tail23_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 1.2 uA, 0.2 uA for each input device

* input pair, copies of the bias core device at its current
xinp0 mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side
xinp1 mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side
xinp2 mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side
xinn0 mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side
xinn1 mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side
xinn2 mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ W and L of the bias core device at 0.2 uA, three per side

* output mirrors, 1 to 1
xdp0 mp mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 0.6 uA, L sets the pole at 11 fc like the other sections
xop OUTP mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 0.6 uA, L sets the pole at 11 fc like the other sections
xdn0 mn mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 0.6 uA, L sets the pole at 11 fc like the other sections
xon OUTN mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 0.6 uA, L sets the pole at 11 fc like the other sections

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmp OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.7 l=8 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 0.6 uA at 0.2 uA in the cmfb diode, one device to keep the CMC pole out of the loop
xcmn OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.7 l=8 nf=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ 0.6 uA at 0.2 uA in the cmfb diode, one device to keep the CMC pole out of the loop
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp0b sinkp0_1 IB sinkp0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp0c sinkp0_2 IB sinkp0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp0d sinkp0_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp1b sinkp1_1 IB sinkp1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp1c sinkp1_2 IB sinkp1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp1d sinkp1_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp2b sinkp2_1 IB sinkp2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp2c sinkp2_2 IB sinkp2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp2d sinkp2_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp3b sinkp3_1 IB sinkp3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp3c sinkp3_2 IB sinkp3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp3d sinkp3_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp4a OUTP IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp4b sinkp4_1 IB sinkp4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp4c sinkp4_2 IB sinkp4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp4d sinkp4_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp5a OUTP IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp5b sinkp5_1 IB sinkp5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp5c sinkp5_2 IB sinkp5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp5d sinkp5_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp6a OUTP IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp6b sinkp6_1 IB sinkp6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp6c sinkp6_2 IB sinkp6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp6d sinkp6_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp7a OUTP IB sinkp7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp7b sinkp7_1 IB sinkp7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp7c sinkp7_2 IB sinkp7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp7d sinkp7_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp8a OUTP IB sinkp8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp8b sinkp8_1 IB sinkp8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp8c sinkp8_2 IB sinkp8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp8d sinkp8_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp9a OUTP IB sinkp9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp9b sinkp9_1 IB sinkp9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp9c sinkp9_2 IB sinkp9_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp9d sinkp9_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp10a OUTP IB sinkp10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp10b sinkp10_1 IB sinkp10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp10c sinkp10_2 IB sinkp10_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp10d sinkp10_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp11a OUTP IB sinkp11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp11b sinkp11_1 IB sinkp11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp11c sinkp11_2 IB sinkp11_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp11d sinkp11_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp12a OUTP IB sinkp12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp12b sinkp12_1 IB sinkp12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp12c sinkp12_2 IB sinkp12_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp12d sinkp12_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp13a OUTP IB sinkp13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp13b sinkp13_1 IB sinkp13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp13c sinkp13_2 IB sinkp13_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp13d sinkp13_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp14a OUTP IB sinkp14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp14b sinkp14_1 IB sinkp14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp14c sinkp14_2 IB sinkp14_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp14d sinkp14_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp15a OUTP IB sinkp15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp15b sinkp15_1 IB sinkp15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp15c sinkp15_2 IB sinkp15_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp15d sinkp15_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp16a OUTP IB sinkp16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp16b sinkp16_1 IB sinkp16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp16c sinkp16_2 IB sinkp16_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp16d sinkp16_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp17a OUTP IB sinkp17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp17b sinkp17_1 IB sinkp17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp17c sinkp17_2 IB sinkp17_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp17d sinkp17_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp18a OUTP IB sinkp18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp18b sinkp18_1 IB sinkp18_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp18c sinkp18_2 IB sinkp18_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp18d sinkp18_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp19a OUTP IB sinkp19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp19b sinkp19_1 IB sinkp19_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp19c sinkp19_2 IB sinkp19_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkp19d sinkp19_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn0b sinkn0_1 IB sinkn0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn0c sinkn0_2 IB sinkn0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn0d sinkn0_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn1b sinkn1_1 IB sinkn1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn1c sinkn1_2 IB sinkn1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn1d sinkn1_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn2b sinkn2_1 IB sinkn2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn2c sinkn2_2 IB sinkn2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn2d sinkn2_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn3b sinkn3_1 IB sinkn3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn3c sinkn3_2 IB sinkn3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn3d sinkn3_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn4a OUTN IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn4b sinkn4_1 IB sinkn4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn4c sinkn4_2 IB sinkn4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn4d sinkn4_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn5a OUTN IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn5b sinkn5_1 IB sinkn5_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn5c sinkn5_2 IB sinkn5_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn5d sinkn5_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn6a OUTN IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn6b sinkn6_1 IB sinkn6_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn6c sinkn6_2 IB sinkn6_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn6d sinkn6_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn7a OUTN IB sinkn7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn7b sinkn7_1 IB sinkn7_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn7c sinkn7_2 IB sinkn7_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn7d sinkn7_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn8a OUTN IB sinkn8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn8b sinkn8_1 IB sinkn8_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn8c sinkn8_2 IB sinkn8_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn8d sinkn8_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn9a OUTN IB sinkn9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn9b sinkn9_1 IB sinkn9_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn9c sinkn9_2 IB sinkn9_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn9d sinkn9_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn10a OUTN IB sinkn10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn10b sinkn10_1 IB sinkn10_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn10c sinkn10_2 IB sinkn10_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn10d sinkn10_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn11a OUTN IB sinkn11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn11b sinkn11_1 IB sinkn11_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn11c sinkn11_2 IB sinkn11_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn11d sinkn11_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn12a OUTN IB sinkn12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn12b sinkn12_1 IB sinkn12_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn12c sinkn12_2 IB sinkn12_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn12d sinkn12_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn13a OUTN IB sinkn13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn13b sinkn13_1 IB sinkn13_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn13c sinkn13_2 IB sinkn13_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn13d sinkn13_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn14a OUTN IB sinkn14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn14b sinkn14_1 IB sinkn14_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn14c sinkn14_2 IB sinkn14_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn14d sinkn14_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn15a OUTN IB sinkn15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn15b sinkn15_1 IB sinkn15_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn15c sinkn15_2 IB sinkn15_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn15d sinkn15_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn16a OUTN IB sinkn16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn16b sinkn16_1 IB sinkn16_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn16c sinkn16_2 IB sinkn16_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn16d sinkn16_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn17a OUTN IB sinkn17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn17b sinkn17_1 IB sinkn17_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn17c sinkn17_2 IB sinkn17_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn17d sinkn17_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn18a OUTN IB sinkn18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn18b sinkn18_1 IB sinkn18_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn18c sinkn18_2 IB sinkn18_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn18d sinkn18_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn19a OUTN IB sinkn19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn19b sinkn19_1 IB sinkn19_2 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn19c sinkn19_2 IB sinkn19_3 VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
xsinkn19d sinkn19_3 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.0 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 nA units, about twice the mirror output
.ends
