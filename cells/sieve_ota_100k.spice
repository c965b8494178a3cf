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

* output mirrors, 1 to 3
xdp0 mp mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79 $ the 1:1 mirror's W/L, at L = 8.9 so that the pole of four devices stays near 11 fc
xop0 OUTP mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xop1 OUTP mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xop2 OUTP mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xdn0 mn mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xon0 OUTN mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xon1 OUTN mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79
xon2 OUTN mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.605 l=8.9 nf=1 ad=0.4654 as=0.4654 pd=3.79 ps=3.79

* sink cascode bias
* a copy from each mirror sums to 3 I_ref/2 whatever the input, so the cascodes
* stay biased when the common-mode loop is railed
xvbp vb mp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=9.99 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ a quarter of the mirror's W/L at 3 I_ref/4, small beside its gates
xvbn vb mn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=9.99 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xvbtop vb vb vbm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at the cascodes' current density, so the sinks sit at about the lower diode's Vgs
xvbbot vbm vbm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode sources and cascoded sinks
* the sinks take 13/9 of the mirror output, so the common-mode sources can lift the outputs even
* with the load transconductor off and the section cannot latch low. Six sources a side rather
* than nine keep the gate load on cmc light enough for the common-mode loop's phase margin.
xcmp0 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ at the cmfb diode's L, 2.85 um wide, which centres the common mode over the cascoded sinks
xcmp1 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmp2 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmp3 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmp4 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmp5 OUTP CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn0 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn1 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn2 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn3 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn4 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcmn5 OUTN CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.85 l=8 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
xcascp OUTP vb sinkp VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion; keeps the sinks' drains, about 0.6 pF, off the output
xcascn OUTN vb sinkn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkp0a sinkp IB sinkp0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one diode unit each
xsinkp0b sinkp0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp1a sinkp IB sinkp1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp1b sinkp1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp2a sinkp IB sinkp2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp2b sinkp2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp3a sinkp IB sinkp3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp3b sinkp3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp4a sinkp IB sinkp4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp4b sinkp4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp5a sinkp IB sinkp5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp5b sinkp5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp6a sinkp IB sinkp6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp6b sinkp6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp7a sinkp IB sinkp7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp7b sinkp7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp8a sinkp IB sinkp8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp8b sinkp8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp9a sinkp IB sinkp9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp9b sinkp9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp10a sinkp IB sinkp10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp10b sinkp10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp11a sinkp IB sinkp11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp11b sinkp11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp12a sinkp IB sinkp12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp12b sinkp12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp13a sinkp IB sinkp13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp13b sinkp13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp14a sinkp IB sinkp14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp14b sinkp14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp15a sinkp IB sinkp15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp15b sinkp15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp16a sinkp IB sinkp16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp16b sinkp16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp17a sinkp IB sinkp17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp17b sinkp17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp18a sinkp IB sinkp18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp18b sinkp18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp19a sinkp IB sinkp19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp19b sinkp19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp20a sinkp IB sinkp20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp20b sinkp20_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp21a sinkp IB sinkp21_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp21b sinkp21_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp22a sinkp IB sinkp22_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp22b sinkp22_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp23a sinkp IB sinkp23_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp23b sinkp23_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp24a sinkp IB sinkp24_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp24b sinkp24_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp25a sinkp IB sinkp25_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp25b sinkp25_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp26a sinkp IB sinkp26_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp26b sinkp26_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp27a sinkp IB sinkp27_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp27b sinkp27_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp28a sinkp IB sinkp28_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp28b sinkp28_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp29a sinkp IB sinkp29_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp29b sinkp29_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp30a sinkp IB sinkp30_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp30b sinkp30_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp31a sinkp IB sinkp31_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp31b sinkp31_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp32a sinkp IB sinkp32_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp32b sinkp32_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp33a sinkp IB sinkp33_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp33b sinkp33_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp34a sinkp IB sinkp34_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp34b sinkp34_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp35a sinkp IB sinkp35_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp35b sinkp35_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp36a sinkp IB sinkp36_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp36b sinkp36_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp37a sinkp IB sinkp37_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp37b sinkp37_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp38a sinkp IB sinkp38_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp38b sinkp38_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp39a sinkp IB sinkp39_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp39b sinkp39_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp40a sinkp IB sinkp40_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp40b sinkp40_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp41a sinkp IB sinkp41_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp41b sinkp41_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp42a sinkp IB sinkp42_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp42b sinkp42_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp43a sinkp IB sinkp43_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp43b sinkp43_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp44a sinkp IB sinkp44_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp44b sinkp44_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp45a sinkp IB sinkp45_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp45b sinkp45_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp46a sinkp IB sinkp46_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp46b sinkp46_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp47a sinkp IB sinkp47_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp47b sinkp47_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp48a sinkp IB sinkp48_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp48b sinkp48_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp49a sinkp IB sinkp49_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp49b sinkp49_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp50a sinkp IB sinkp50_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp50b sinkp50_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp51a sinkp IB sinkp51_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkp51b sinkp51_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn0a sinkn IB sinkn0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn0b sinkn0_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn1a sinkn IB sinkn1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn1b sinkn1_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn2a sinkn IB sinkn2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn2b sinkn2_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn3a sinkn IB sinkn3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn3b sinkn3_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn4a sinkn IB sinkn4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn4b sinkn4_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn5a sinkn IB sinkn5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn5b sinkn5_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn6a sinkn IB sinkn6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn6b sinkn6_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn7a sinkn IB sinkn7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn7b sinkn7_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn8a sinkn IB sinkn8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn8b sinkn8_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn9a sinkn IB sinkn9_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn9b sinkn9_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn10a sinkn IB sinkn10_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn10b sinkn10_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn11a sinkn IB sinkn11_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn11b sinkn11_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn12a sinkn IB sinkn12_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn12b sinkn12_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn13a sinkn IB sinkn13_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn13b sinkn13_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn14a sinkn IB sinkn14_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn14b sinkn14_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn15a sinkn IB sinkn15_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn15b sinkn15_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn16a sinkn IB sinkn16_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn16b sinkn16_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn17a sinkn IB sinkn17_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn17b sinkn17_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn18a sinkn IB sinkn18_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn18b sinkn18_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn19a sinkn IB sinkn19_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn19b sinkn19_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn20a sinkn IB sinkn20_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn20b sinkn20_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn21a sinkn IB sinkn21_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn21b sinkn21_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn22a sinkn IB sinkn22_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn22b sinkn22_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn23a sinkn IB sinkn23_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn23b sinkn23_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn24a sinkn IB sinkn24_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn24b sinkn24_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn25a sinkn IB sinkn25_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn25b sinkn25_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn26a sinkn IB sinkn26_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn26b sinkn26_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn27a sinkn IB sinkn27_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn27b sinkn27_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn28a sinkn IB sinkn28_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn28b sinkn28_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn29a sinkn IB sinkn29_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn29b sinkn29_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn30a sinkn IB sinkn30_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn30b sinkn30_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn31a sinkn IB sinkn31_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn31b sinkn31_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn32a sinkn IB sinkn32_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn32b sinkn32_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn33a sinkn IB sinkn33_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn33b sinkn33_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn34a sinkn IB sinkn34_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn34b sinkn34_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn35a sinkn IB sinkn35_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn35b sinkn35_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn36a sinkn IB sinkn36_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn36b sinkn36_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn37a sinkn IB sinkn37_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn37b sinkn37_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn38a sinkn IB sinkn38_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn38b sinkn38_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn39a sinkn IB sinkn39_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn39b sinkn39_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn40a sinkn IB sinkn40_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn40b sinkn40_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn41a sinkn IB sinkn41_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn41b sinkn41_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn42a sinkn IB sinkn42_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn42b sinkn42_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn43a sinkn IB sinkn43_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn43b sinkn43_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn44a sinkn IB sinkn44_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn44b sinkn44_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn45a sinkn IB sinkn45_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn45b sinkn45_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn46a sinkn IB sinkn46_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn46b sinkn46_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn47a sinkn IB sinkn47_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn47b sinkn47_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn48a sinkn IB sinkn48_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn48b sinkn48_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn49a sinkn IB sinkn49_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn49b sinkn49_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn50a sinkn IB sinkn50_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn50b sinkn50_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn51a sinkn IB sinkn51_1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn51b sinkn51_1 IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
