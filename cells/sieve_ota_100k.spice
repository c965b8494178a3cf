.subckt sieve_ota_100k INP INN OUTP OUTN CMC IB VDD VSS
* bias input and tail
xdiode0a IB IB diode0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units take 2 I_ref, W/L of a single L = 20 device at four times its area for matching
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
xtail0a tail IB tail0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 24 units, one I_ref for each input device
xtail0b tail0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail1a tail IB tail1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail1b tail1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2a tail IB tail2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2b tail2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3a tail IB tail3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3b tail3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4a tail IB tail4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4b tail4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5a tail IB tail5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5b tail5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6a tail IB tail6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6b tail6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7a tail IB tail7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7b tail7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail8a tail IB tail8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail8b tail8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail9a tail IB tail9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail9b tail9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail10a tail IB tail10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail10b tail10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail11a tail IB tail11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail11b tail11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail12a tail IB tail12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail12b tail12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail13a tail IB tail13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail13b tail13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail14a tail IB tail14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail14b tail14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail15a tail IB tail15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail15b tail15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail16a tail IB tail16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail16b tail16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail17a tail IB tail17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail17b tail17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail18a tail IB tail18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail18b tail18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail19a tail IB tail19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail19b tail19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail20a tail IB tail20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail20b tail20_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail21a tail IB tail21_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail21b tail21_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail22a tail IB tail22_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail22b tail22_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail23a tail IB tail23_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail23b tail23_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, copies of the bias core device at its current
xinp0a mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63 $ the bias core device at its current, in halves for the common-centroid layout, three per side
xinp0b mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinp1a mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinp1b mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinp2a mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinp2b mp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn0a mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn0b mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn1a mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn1b mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn2a mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63
xinn2b mn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.525 l=19 nf=1 ad=0.1523 as=0.1523 pd=1.63 ps=1.63

* output mirrors, 1 to 1
xdp0 mp mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ L sets the mirror pole near 11 fc like the other sections
xop OUTP mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
xdn0 mn mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
xon OUTN mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.56 l=14.2 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7

* common-mode sources and fixed sinks
* the sinks take about twice the mirror output, so the common-mode sources can lift
* the outputs even with the load transconductor off and the section cannot latch low
xcmp0 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ three per side in the cmfb diode's width bin at its L, a short gate that keeps the CMC pole out of the loop
xcmp1 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xcmp2 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xcmn0 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xcmn1 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xcmn2 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.1 l=8 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xsinkp0a OUTP IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one diode unit each, about twice the mirror output
xsinkp0b sinkp0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp1a OUTP IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp1b sinkp1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp2a OUTP IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp2b sinkp2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp3a OUTP IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp3b sinkp3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp4a OUTP IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp4b sinkp4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp5a OUTP IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp5b sinkp5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp6a OUTP IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp6b sinkp6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp7a OUTP IB sinkp7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp7b sinkp7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp8a OUTP IB sinkp8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp8b sinkp8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp9a OUTP IB sinkp9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp9b sinkp9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp10a OUTP IB sinkp10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp10b sinkp10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp11a OUTP IB sinkp11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp11b sinkp11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp12a OUTP IB sinkp12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp12b sinkp12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp13a OUTP IB sinkp13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp13b sinkp13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp14a OUTP IB sinkp14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp14b sinkp14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp15a OUTP IB sinkp15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp15b sinkp15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp16a OUTP IB sinkp16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp16b sinkp16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp17a OUTP IB sinkp17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp17b sinkp17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp18a OUTP IB sinkp18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp18b sinkp18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp19a OUTP IB sinkp19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp19b sinkp19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn0a OUTN IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn0b sinkn0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn1a OUTN IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn1b sinkn1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn2a OUTN IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn2b sinkn2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn3a OUTN IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn3b sinkn3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn4a OUTN IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn4b sinkn4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn5a OUTN IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn5b sinkn5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn6a OUTN IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn6b sinkn6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn7a OUTN IB sinkn7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn7b sinkn7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn8a OUTN IB sinkn8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn8b sinkn8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn9a OUTN IB sinkn9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn9b sinkn9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn10a OUTN IB sinkn10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn10b sinkn10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn11a OUTN IB sinkn11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn11b sinkn11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn12a OUTN IB sinkn12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn12b sinkn12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn13a OUTN IB sinkn13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn13b sinkn13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn14a OUTN IB sinkn14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn14b sinkn14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn15a OUTN IB sinkn15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn15b sinkn15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn16a OUTN IB sinkn16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn16b sinkn16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn17a OUTN IB sinkn17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn17b sinkn17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn18a OUTN IB sinkn18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn18b sinkn18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn19a OUTN IB sinkn19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn19b sinkn19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
