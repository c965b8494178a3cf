.subckt sieve_bias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBOPA IB3K1 IB3K2 IB3KC IB20K1 IB20K2 IB20KC IB100K1 IB100K2 IB100KC IB500_1 IB500_2 IB500_C VDD VSS

* beta multiplier core
xmref1a md vn mref1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 0.14 uA, I*R about 75 mV for an overdrive near 150 mV; each stack has the W/L of an input half at four times its area, for matching
xmref1b mref1_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmref2a md vn mref2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmref2b mref2_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk1a kd vn mk1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ eight stacks, four times xmref, K = 4
xmk1b mk1_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk2a kd vn mk2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk2b mk2_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk3a kd vn mk3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk3b mk3_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk4a kd vn mk4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk4b mk4_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk5a kd vn mk5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk5b mk5_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk6a kd vn mk6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk6b mk6_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk7a kd vn mk7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk7b mk7_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk8a kd vn mk8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmk8b mk8_1 vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmpaa pd vp mpa_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of W = 2, L = 20, four times the area of one L = 20 device for matching
xmpab mpa_1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpba pb vp mpb_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbb mpb_1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core cascodes
* the cascode gates sit on vn and vp, so each cascode is wide and runs in weak
* inversion to leave the device below it saturated. a diode copy in the
* other branch holds the reference side at a matching Vds.
xmcn vp vn kd VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wider than xmcnd, since the K stacks stand on I*R, to keep them 50 mV inside saturation
xmcnd vn vn md VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcp vn vp pd VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short, deep in weak inversion to keep xmpa saturated at slow and hot
xmcpd vp vp pb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* the pull-up holds kick high until the sense device sees the core current.
* once the core runs, kick sits within 0.1 V of VSS and both kick devices leak
* a few pA at most.
xmpua kick VSS mpu_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpub mpu_1 VSS mpu_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpuc mpu_2 VSS mpu_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpud mpu_3 VSS mpu_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpue mpu_4 VSS mpu_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpuf mpu_5 VSS mpu_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpug mpu_6 VSS mpu_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpuh mpu_7 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsense kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=9.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ eight times xmref's W/L, so it outpulls the pull-up at 1.98 V and cold on fast parts
xmkick vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt and 2 um for low leakage when off
xmkicko vpo kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output reference
* the output gates hang on a diode of their own, fed by four copies of the core
* current, so that their capacitance stays out of the core loop.
xmo1a od vn mo1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ eight stacks like xmref
xmo1b mo1_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo2a od vn mo2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo2b mo2_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo3a od vn mo3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo3b mo3_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo4a od vn mo4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo4b mo4_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo5a od vn mo5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo5b mo5_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo6a od vn mo6_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo6b mo6_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo7a od vn mo7_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo7b mo7_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo8a od vn mo8_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmo8b mo8_1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=19 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmco vpo vn od VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=1 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ four times xmcnd
xmpo1a vpo vpo mpo1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo1b mpo1_1 vpo mpo1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo1c mpo1_2 vpo mpo1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo1d mpo1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo2a vpo vpo mpo2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo2b mpo2_1 vpo mpo2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo2c mpo2_2 vpo mpo2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo2d mpo2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo3a vpo vpo mpo3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo3b mpo3_1 vpo mpo3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo3c mpo3_2 vpo mpo3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo3d mpo3_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo4a vpo vpo mpo4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo4b mpo4_1 vpo mpo4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo4c mpo4_2 vpo mpo4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo4d mpo4_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resistor string
* a unit is xhigh_po in series with high_po, 15 kOhm at about -0.45e-3/K

* fixed part, 24 units
xrx1 rtop ru1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625 $ xhigh_po share, about a third of the unit
xrh1 ru1 rf_1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45 $ high_po share, sets the coefficient
xrx2 rf_1 ru2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh2 ru2 rf_2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx3 rf_2 ru3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh3 ru3 rf_3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx4 rf_3 ru4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh4 ru4 rf_4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx5 rf_4 ru5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh5 ru5 rf_5 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx6 rf_5 ru6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh6 ru6 rf_6 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx7 rf_6 ru7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh7 ru7 rf_7 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx8 rf_7 ru8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh8 ru8 rf_8 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx9 rf_8 ru9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh9 ru9 rf_9 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx10 rf_9 ru10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh10 ru10 rf_10 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx11 rf_10 ru11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh11 ru11 rf_11 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx12 rf_11 ru12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh12 ru12 rf_12 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx13 rf_12 ru13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh13 ru13 rf_13 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx14 rf_13 ru14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh14 ru14 rf_14 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx15 rf_14 ru15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh15 ru15 rf_15 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx16 rf_15 ru16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh16 ru16 rf_16 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx17 rf_16 ru17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh17 ru17 rf_17 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx18 rf_17 ru18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh18 ru18 rf_18 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx19 rf_18 ru19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh19 ru19 rf_19 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx20 rf_19 ru20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh20 ru20 rf_20 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx21 rf_20 ru21 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh21 ru21 rf_21 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx22 rf_21 ru22 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh22 ru22 rf_22 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx23 rf_22 ru23 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh23 ru23 rf_23 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx24 rf_23 ru24 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh24 ru24 s16 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45

* 16 units, bypassed by TRIM4
xrx25 s16 ru25 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh25 ru25 r16_1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx26 r16_1 ru26 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh26 ru26 r16_2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx27 r16_2 ru27 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh27 ru27 r16_3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx28 r16_3 ru28 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh28 ru28 r16_4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx29 r16_4 ru29 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh29 ru29 r16_5 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx30 r16_5 ru30 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh30 ru30 r16_6 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx31 r16_6 ru31 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh31 ru31 r16_7 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx32 r16_7 ru32 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh32 ru32 r16_8 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx33 r16_8 ru33 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh33 ru33 r16_9 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx34 r16_9 ru34 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh34 ru34 r16_10 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx35 r16_10 ru35 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh35 ru35 r16_11 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx36 r16_11 ru36 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh36 ru36 r16_12 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx37 r16_12 ru37 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh37 ru37 r16_13 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx38 r16_13 ru38 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh38 ru38 r16_14 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx39 r16_14 ru39 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh39 ru39 r16_15 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx40 r16_15 ru40 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh40 ru40 s8 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xmtrim4 s16 TRIM4 s8 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 3 % of a unit at ss, 1.62 V and 85 C

* 8 units, bypassed by TRIM3
xrx41 s8 ru41 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh41 ru41 r8_1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx42 r8_1 ru42 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh42 ru42 r8_2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx43 r8_2 ru43 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh43 ru43 r8_3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx44 r8_3 ru44 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh44 ru44 r8_4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx45 r8_4 ru45 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh45 ru45 r8_5 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx46 r8_5 ru46 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh46 ru46 r8_6 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx47 r8_6 ru47 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh47 ru47 r8_7 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx48 r8_7 ru48 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh48 ru48 s4 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xmtrim3 s8 TRIM3 s4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 4 units, bypassed by TRIM2
xrx49 s4 ru49 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh49 ru49 r4_1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx50 r4_1 ru50 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh50 ru50 r4_2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx51 r4_2 ru51 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh51 ru51 r4_3 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx52 r4_3 ru52 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh52 ru52 s2 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xmtrim2 s4 TRIM2 s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 2 units, bypassed by TRIM1
xrx53 s2 ru53 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh53 ru53 r2_1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xrx54 r2_1 ru54 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh54 ru54 s1 VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xmtrim1 s2 TRIM1 s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 unit, bypassed by TRIM0
xrx55 s1 ru55 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.625
xrh55 ru55 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19.45
xmtrim0 s1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current outputs
* IBOPA uses short units, which carry about 13 % more than a matched unit at the
* same W/L, so 12 of them give about 14 x I_ref.
xmibopa_1 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_2 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_3 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_4 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_5 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_6 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_7 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_8 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_9 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_10 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_11 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibopa_12 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmib3k1_1a IB3K1 vpo mib3k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_1b mib3k1_1_1 vpo mib3k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_1c mib3k1_1_2 vpo mib3k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_1d mib3k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_2a IB3K1 vpo mib3k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_2b mib3k1_2_1 vpo mib3k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_2c mib3k1_2_2 vpo mib3k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k1_2d mib3k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib3k2_1a IB3K2 vpo mib3k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_1b mib3k2_1_1 vpo mib3k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_1c mib3k2_1_2 vpo mib3k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_1d mib3k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_2a IB3K2 vpo mib3k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_2b mib3k2_2_1 vpo mib3k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_2c mib3k2_2_2 vpo mib3k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3k2_2d mib3k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib3kc_1a IB3KC vpo mib3kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_1b mib3kc_1_1 vpo mib3kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_1c mib3kc_1_2 vpo mib3kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_1d mib3kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_2a IB3KC vpo mib3kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_2b mib3kc_2_1 vpo mib3kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_2c mib3kc_2_2 vpo mib3kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib3kc_2d mib3kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib20k1_1a IB20K1 vpo mib20k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_1b mib20k1_1_1 vpo mib20k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_1c mib20k1_1_2 vpo mib20k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_1d mib20k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_2a IB20K1 vpo mib20k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_2b mib20k1_2_1 vpo mib20k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_2c mib20k1_2_2 vpo mib20k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k1_2d mib20k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib20k2_1a IB20K2 vpo mib20k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_1b mib20k2_1_1 vpo mib20k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_1c mib20k2_1_2 vpo mib20k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_1d mib20k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_2a IB20K2 vpo mib20k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_2b mib20k2_2_1 vpo mib20k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_2c mib20k2_2_2 vpo mib20k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20k2_2d mib20k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib20kc_1a IB20KC vpo mib20kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_1b mib20kc_1_1 vpo mib20kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_1c mib20kc_1_2 vpo mib20kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_1d mib20kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_2a IB20KC vpo mib20kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_2b mib20kc_2_1 vpo mib20kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_2c mib20kc_2_2 vpo mib20kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib20kc_2d mib20kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib100k1_1a IB100K1 vpo mib100k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_1b mib100k1_1_1 vpo mib100k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_1c mib100k1_1_2 vpo mib100k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_1d mib100k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_2a IB100K1 vpo mib100k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_2b mib100k1_2_1 vpo mib100k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_2c mib100k1_2_2 vpo mib100k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k1_2d mib100k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib100k2_1a IB100K2 vpo mib100k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_1b mib100k2_1_1 vpo mib100k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_1c mib100k2_1_2 vpo mib100k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_1d mib100k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_2a IB100K2 vpo mib100k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_2b mib100k2_2_1 vpo mib100k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_2c mib100k2_2_2 vpo mib100k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100k2_2d mib100k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib100kc_1a IB100KC vpo mib100kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_1b mib100kc_1_1 vpo mib100kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_1c mib100kc_1_2 vpo mib100kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_1d mib100kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_2a IB100KC vpo mib100kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_2b mib100kc_2_1 vpo mib100kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_2c mib100kc_2_2 vpo mib100kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib100kc_2d mib100kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib500_1_1a IB500_1 vpo mib500_1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_1b mib500_1_1_1 vpo mib500_1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_1c mib500_1_1_2 vpo mib500_1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_1d mib500_1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_2a IB500_1 vpo mib500_1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_2b mib500_1_2_1 vpo mib500_1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_2c mib500_1_2_2 vpo mib500_1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_1_2d mib500_1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib500_2_1a IB500_2 vpo mib500_2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_1b mib500_2_1_1 vpo mib500_2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_1c mib500_2_1_2 vpo mib500_2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_1d mib500_2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_2a IB500_2 vpo mib500_2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_2b mib500_2_2_1 vpo mib500_2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_2c mib500_2_2_2 vpo mib500_2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_2_2d mib500_2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmib500_c_1a IB500_C vpo mib500_c_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_1b mib500_c_1_1 vpo mib500_c_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_1c mib500_c_1_2 vpo mib500_c_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_1d mib500_c_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_2a IB500_C vpo mib500_c_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_2b mib500_c_2_1 vpo mib500_c_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_2c mib500_c_2_2 vpo mib500_c_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmib500_c_2d mib500_c_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sieve_bias
