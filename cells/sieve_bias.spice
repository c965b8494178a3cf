.subckt sieve_bias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBOPA IB3K1 IB3K2 IB3KC IB20K1 IB20K2 IB20KC IB100K1 IB100K2 IB100KC VDD VSS

* beta multiplier core
xmref md vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 0.2 uA at 500 kOhm, I*R about 100 mV
xmk1 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one of four copies of xmref, K = 4
xmk2 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one of four copies of xmref, K = 4
xmk3 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one of four copies of xmref, K = 4
xmk4 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one of four copies of xmref, K = 4
xmpa pd vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low gm/Id, small to keep vp light
xmpb pb vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpa

* core cascodes
* the cascode gates sit on vn and vp, so each cascode is wide and runs in weak
* inversion to leave about 0.2 V across the device below it. a diode copy in the
* other branch gives both devices of each pair the same Vds.
xmcn vp vn kd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and 4 um, holds the K device against VDD
xmcnd vn vn md VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xmcn
xmcp vn vp pd VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and 4 um, holds xmpa against VDD
xmcpd vp vp pb VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xmcp

* start-up
* the pull-up holds kick high until the sense device sees the core current.
* once the core runs, kick sits within 0.1 V of VSS and both kick devices leak
* a few pA at most.
xmpua kick VSS mpu_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpub mpu_1 VSS mpu_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpuc mpu_2 VSS mpu_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpud mpu_3 VSS mpu_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpue mpu_4 VSS mpu_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpuf mpu_5 VSS mpu_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpug mpu_6 VSS mpu_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmpuh mpu_7 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 160 um stack, about 0.14 uA
xmsense kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=19 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twice xmref, releases kick near half of I_ref
xmkick vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt and 2 um for low leakage when off
xmkicko vpo kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmkick

* output reference
* the output gates hang on a diode of their own, fed by four copies of the core
* current, so that their capacitance stays out of the core loop.
xmo1 od vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of xmref
xmo2 od vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of xmref
xmo3 od vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of xmref
xmo4 od vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ copy of xmref
xmco vpo vn od VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ four times xmcnd
xmpo1a vpo vpo mpo1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo1b mpo1_1 vpo mpo1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo1c mpo1_2 vpo mpo1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo1d mpo1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo2a vpo vpo mpo2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo2b mpo2_1 vpo mpo2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo2c mpo2_2 vpo mpo2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo2d mpo2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo3a vpo vpo mpo3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo3b mpo3_1 vpo mpo3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo3c mpo3_2 vpo mpo3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo3d mpo3_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo4a vpo vpo mpo4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo4b mpo4_1 vpo mpo4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo4c mpo4_2 vpo mpo4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref
xmpo4d mpo4_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, I_ref

* resistor string
* one unit is xhigh_po in series with high_po, 11.9 kOhm and -0.45e-3/K

* fixed part, 29 units
xrx1 rtop ru1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh1 ru1 rf_1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx2 rf_1 ru2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh2 ru2 rf_2 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx3 rf_2 ru3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh3 ru3 rf_3 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx4 rf_3 ru4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh4 ru4 rf_4 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx5 rf_4 ru5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh5 ru5 rf_5 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx6 rf_5 ru6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh6 ru6 rf_6 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx7 rf_6 ru7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh7 ru7 rf_7 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx8 rf_7 ru8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh8 ru8 rf_8 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx9 rf_8 ru9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh9 ru9 rf_9 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx10 rf_9 ru10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh10 ru10 rf_10 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx11 rf_10 ru11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh11 ru11 rf_11 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx12 rf_11 ru12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh12 ru12 rf_12 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx13 rf_12 ru13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh13 ru13 rf_13 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx14 rf_13 ru14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh14 ru14 rf_14 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx15 rf_14 ru15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh15 ru15 rf_15 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx16 rf_15 ru16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh16 ru16 rf_16 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx17 rf_16 ru17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh17 ru17 rf_17 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx18 rf_17 ru18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh18 ru18 rf_18 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx19 rf_18 ru19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh19 ru19 rf_19 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx20 rf_19 ru20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh20 ru20 rf_20 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx21 rf_20 ru21 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh21 ru21 rf_21 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx22 rf_21 ru22 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh22 ru22 rf_22 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx23 rf_22 ru23 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh23 ru23 rf_23 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx24 rf_23 ru24 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh24 ru24 rf_24 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx25 rf_24 ru25 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh25 ru25 rf_25 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx26 rf_25 ru26 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh26 ru26 rf_26 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx27 rf_26 ru27 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh27 ru27 rf_27 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx28 rf_27 ru28 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh28 ru28 rf_28 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx29 rf_28 ru29 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh29 ru29 s16 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part

* 16 lsb, bypassed by TRIM4
xrx30 s16 ru30 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh30 ru30 r16_1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx31 r16_1 ru31 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh31 ru31 r16_2 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx32 r16_2 ru32 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh32 ru32 r16_3 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx33 r16_3 ru33 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh33 ru33 r16_4 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx34 r16_4 ru34 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh34 ru34 r16_5 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx35 r16_5 ru35 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh35 ru35 r16_6 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx36 r16_6 ru36 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh36 ru36 r16_7 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx37 r16_7 ru37 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh37 ru37 r16_8 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx38 r16_8 ru38 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh38 ru38 r16_9 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx39 r16_9 ru39 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh39 ru39 r16_10 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx40 r16_10 ru40 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh40 ru40 r16_11 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx41 r16_11 ru41 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh41 ru41 r16_12 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx42 r16_12 ru42 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh42 ru42 r16_13 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx43 r16_13 ru43 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh43 ru43 r16_14 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx44 r16_14 ru44 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh44 ru44 r16_15 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx45 r16_15 ru45 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh45 ru45 s8 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xmtrim4 s16 TRIM4 s8 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 3.1 % of one unit, ss 1.62 V 85 C

* 8 lsb, bypassed by TRIM3
xrx46 s8 ru46 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh46 ru46 r8_1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx47 r8_1 ru47 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh47 ru47 r8_2 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx48 r8_2 ru48 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh48 ru48 r8_3 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx49 r8_3 ru49 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh49 ru49 r8_4 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx50 r8_4 ru50 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh50 ru50 r8_5 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx51 r8_5 ru51 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh51 ru51 r8_6 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx52 r8_6 ru52 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh52 ru52 r8_7 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx53 r8_7 ru53 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh53 ru53 s4 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xmtrim3 s8 TRIM3 s4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 3.1 % of one unit, ss 1.62 V 85 C

* 4 lsb, bypassed by TRIM2
xrx54 s4 ru54 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh54 ru54 r4_1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx55 r4_1 ru55 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh55 ru55 r4_2 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx56 r4_2 ru56 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh56 ru56 r4_3 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx57 r4_3 ru57 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh57 ru57 s2 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xmtrim2 s4 TRIM2 s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 3.1 % of one unit, ss 1.62 V 85 C

* 2 lsb, bypassed by TRIM1
xrx58 s2 ru58 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh58 ru58 r2_1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xrx59 r2_1 ru59 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh59 ru59 s1 VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xmtrim1 s2 TRIM1 s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 3.1 % of one unit, ss 1.62 V 85 C

* 1 lsb, bypassed by TRIM0
xrx60 s1 ru60 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.29 $ unit, xhigh_po part, about 32 % of it
xrh60 ru60 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=15.44 $ unit, high_po part
xmtrim0 s1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 3.1 % of one unit, ss 1.62 V 85 C

* current outputs
* IBOPA uses short units, which carry about 13 % more than a matched unit at the
* same W/L, so 9 of them give 10 x I_ref.
xmibopa_1 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_2 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_3 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_4 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_5 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_6 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_7 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_8 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit
xmibopa_9 IBOPA vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the matched unit

xmib3k1_1a IB3K1 vpo mib3k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_1b mib3k1_1_1 vpo mib3k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_1c mib3k1_1_2 vpo mib3k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_1d mib3k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_2a IB3K1 vpo mib3k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_2b mib3k1_2_1 vpo mib3k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_2c mib3k1_2_2 vpo mib3k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k1_2d mib3k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib3k2_1a IB3K2 vpo mib3k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_1b mib3k2_1_1 vpo mib3k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_1c mib3k2_1_2 vpo mib3k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_1d mib3k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_2a IB3K2 vpo mib3k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_2b mib3k2_2_1 vpo mib3k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_2c mib3k2_2_2 vpo mib3k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3k2_2d mib3k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib3kc_1a IB3KC vpo mib3kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_1b mib3kc_1_1 vpo mib3kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_1c mib3kc_1_2 vpo mib3kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_1d mib3kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_2a IB3KC vpo mib3kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_2b mib3kc_2_1 vpo mib3kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_2c mib3kc_2_2 vpo mib3kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib3kc_2d mib3kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib20k1_1a IB20K1 vpo mib20k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_1b mib20k1_1_1 vpo mib20k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_1c mib20k1_1_2 vpo mib20k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_1d mib20k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_2a IB20K1 vpo mib20k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_2b mib20k1_2_1 vpo mib20k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_2c mib20k1_2_2 vpo mib20k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k1_2d mib20k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib20k2_1a IB20K2 vpo mib20k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_1b mib20k2_1_1 vpo mib20k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_1c mib20k2_1_2 vpo mib20k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_1d mib20k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_2a IB20K2 vpo mib20k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_2b mib20k2_2_1 vpo mib20k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_2c mib20k2_2_2 vpo mib20k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20k2_2d mib20k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib20kc_1a IB20KC vpo mib20kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_1b mib20kc_1_1 vpo mib20kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_1c mib20kc_1_2 vpo mib20kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_1d mib20kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_2a IB20KC vpo mib20kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_2b mib20kc_2_1 vpo mib20kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_2c mib20kc_2_2 vpo mib20kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib20kc_2d mib20kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib100k1_1a IB100K1 vpo mib100k1_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_1b mib100k1_1_1 vpo mib100k1_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_1c mib100k1_1_2 vpo mib100k1_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_1d mib100k1_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_2a IB100K1 vpo mib100k1_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_2b mib100k1_2_1 vpo mib100k1_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_2c mib100k1_2_2 vpo mib100k1_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k1_2d mib100k1_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib100k2_1a IB100K2 vpo mib100k2_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_1b mib100k2_1_1 vpo mib100k2_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_1c mib100k2_1_2 vpo mib100k2_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_1d mib100k2_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_2a IB100K2 vpo mib100k2_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_2b mib100k2_2_1 vpo mib100k2_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_2c mib100k2_2_2 vpo mib100k2_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100k2_2d mib100k2_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

xmib100kc_1a IB100KC vpo mib100kc_1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_1b mib100kc_1_1 vpo mib100kc_1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_1c mib100kc_1_2 vpo mib100kc_1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_1d mib100kc_1_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_2a IB100KC vpo mib100kc_2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_2b mib100kc_2_1 vpo mib100kc_2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_2c mib100kc_2_2 vpo mib100kc_2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output
xmib100kc_2d mib100kc_2_3 vpo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um stack, sigma about 0.25 % per output

* wire-load estimates
cibopa IBOPA VSS 50f $ estimate, output crosses the macro
cib3k1 IB3K1 VSS 50f $ estimate, output crosses the macro
cib3k2 IB3K2 VSS 50f $ estimate, output crosses the macro
cib3kc IB3KC VSS 50f $ estimate, output crosses the macro
cib20k1 IB20K1 VSS 50f $ estimate, output crosses the macro
cib20k2 IB20K2 VSS 50f $ estimate, output crosses the macro
cib20kc IB20KC VSS 50f $ estimate, output crosses the macro
cib100k1 IB100K1 VSS 50f $ estimate, output crosses the macro
cib100k2 IB100K2 VSS 50f $ estimate, output crosses the macro
cib100kc IB100KC VSS 50f $ estimate, output crosses the macro

.ends sieve_bias
