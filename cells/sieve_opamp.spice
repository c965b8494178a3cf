.subckt sieve_opamp INP INN OUT IB VDD VSS

* bias diode for the 2 uA from IB, two 1 uA units
* mirror units run at gm/Id near 14 to leave the tail headroom at the slow corner
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit
xmb2 IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 20 units
xmt1 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt11 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt13 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt14 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt15 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt16 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt17 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt18 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt19 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt20 tail IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/Id near 11 at 10 uA for 30 nV/rtHz, long L for 1/f noise
xm2 o1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xm1

* mirror load
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ long for low 1/f noise, mirror pole near 40 MHz
xm4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=2 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ matches xm3

* second stage
xm6 OUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 uA, Vsg high enough to keep xm4 saturated at the fast corner
xms1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms9 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms10 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms11 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms12 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms13 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms14 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms15 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms16 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms17 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms18 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms19 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms20 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms21 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms22 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms23 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms24 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms25 OUT IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* sized for the tia noise gain, so the opamp is not stable as a unity-gain follower
xrz o1 cz VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ zero nulling, about 1.5/gm6
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.18 pF, puts the TIA crossover near 1.5 MHz with the IIN pad for 45 degrees at fast and cold

* wire-load estimate, VOUT to the three sections
cwire OUT VSS 100f

.ends
