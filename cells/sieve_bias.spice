.subckt sieve_bias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBOPA IB3K1 IB3K2 IB3KC IB20K1 IB20K2 IB20KC IB100K1 IB100K2 IB100KC VDD VSS

* beta multiplier core
* each core stack is 0.2 uA at gm/Id = 10 (W/L about 0.0055)
xmref0 vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ diode, one stack
* four stacks of the diode device, so K = 4
xmk0_0 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ K unit
xmk1_0 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ K unit
xmk2_0 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ K unit
xmk3_0 kd vn rtop VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=19 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ K unit
* cascodes hold the drains of the K device and the non-diode pmos against VDD.
* both gates sit on the core's own nodes, so each cascode is wide to leave the
* device below it about 0.2 V of Vds.
xmcn vp vn kd VSS sky130_fd_pr__nfet_01v8_lvt w=16.0 l=8.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, low Vgs
xmcp vn vp pd VDD sky130_fd_pr__pfet_01v8_lvt w=20.0 l=8.0 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low Vgs

* pmos mirror
* every unit is one long device carrying I_ref, for matching and a low gm/Id
xmpa pd vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmpb vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, diode

* start-up
* the pull-up keeps the kick device on until the sense stack sees the core current.
* the kick device joins vp to vn, and once the core runs its gate sits near VSS
* with its source at vn, so it is reverse biased by about 0.5 V.
xmpu0 kick VSS mpu_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu1 mpu_1 VSS mpu_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu2 mpu_2 VSS mpu_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu3 mpu_3 VSS mpu_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu4 mpu_4 VSS mpu_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu5 mpu_5 VSS mpu_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu6 mpu_6 VSS mpu_7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmpu7 mpu_7 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.1 uA
xmsense0 kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=19 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twice the core density, trips near half of I_ref
xmkick vp kick vn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt for low leakage when off

* resistor string
* every unit is xhigh_po in series with high_po, about 10.65 kOhm and -0.45e-3/K
* fixed part, 35 units
xrx0 rtop ru0 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh0 ru0 rf_1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx1 rf_1 ru1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh1 ru1 rf_2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx2 rf_2 ru2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh2 ru2 rf_3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx3 rf_3 ru3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh3 ru3 rf_4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx4 rf_4 ru4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh4 ru4 rf_5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx5 rf_5 ru5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh5 ru5 rf_6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx6 rf_6 ru6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh6 ru6 rf_7 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx7 rf_7 ru7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh7 ru7 rf_8 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx8 rf_8 ru8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh8 ru8 rf_9 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx9 rf_9 ru9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh9 ru9 rf_10 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx10 rf_10 ru10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh10 ru10 rf_11 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx11 rf_11 ru11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh11 ru11 rf_12 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx12 rf_12 ru12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh12 ru12 rf_13 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx13 rf_13 ru13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh13 ru13 rf_14 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx14 rf_14 ru14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh14 ru14 rf_15 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx15 rf_15 ru15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh15 ru15 rf_16 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx16 rf_16 ru16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh16 ru16 rf_17 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx17 rf_17 ru17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh17 ru17 rf_18 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx18 rf_18 ru18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh18 ru18 rf_19 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx19 rf_19 ru19 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh19 ru19 rf_20 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx20 rf_20 ru20 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh20 ru20 rf_21 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx21 rf_21 ru21 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh21 ru21 rf_22 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx22 rf_22 ru22 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh22 ru22 rf_23 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx23 rf_23 ru23 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh23 ru23 rf_24 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx24 rf_24 ru24 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh24 ru24 rf_25 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx25 rf_25 ru25 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh25 ru25 rf_26 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx26 rf_26 ru26 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh26 ru26 rf_27 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx27 rf_27 ru27 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh27 ru27 rf_28 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx28 rf_28 ru28 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh28 ru28 rf_29 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx29 rf_29 ru29 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh29 ru29 rf_30 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx30 rf_30 ru30 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh30 ru30 rf_31 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx31 rf_31 ru31 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh31 ru31 rf_32 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx32 rf_32 ru32 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh32 ru32 rf_33 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx33 rf_33 ru33 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh33 ru33 rf_34 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx34 rf_34 ru34 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh34 ru34 s16 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part

* 16 lsb, bypassed by TRIM4
xrx35 s16 ru35 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh35 ru35 r16_1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx36 r16_1 ru36 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh36 ru36 r16_2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx37 r16_2 ru37 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh37 ru37 r16_3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx38 r16_3 ru38 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh38 ru38 r16_4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx39 r16_4 ru39 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh39 ru39 r16_5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx40 r16_5 ru40 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh40 ru40 r16_6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx41 r16_6 ru41 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh41 ru41 r16_7 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx42 r16_7 ru42 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh42 ru42 r16_8 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx43 r16_8 ru43 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh43 ru43 r16_9 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx44 r16_9 ru44 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh44 ru44 r16_10 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx45 r16_10 ru45 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh45 ru45 r16_11 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx46 r16_11 ru46 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh46 ru46 r16_12 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx47 r16_12 ru47 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh47 ru47 r16_13 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx48 r16_13 ru48 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh48 ru48 r16_14 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx49 r16_14 ru49 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh49 ru49 r16_15 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx50 r16_15 ru50 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh50 ru50 s8 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xtrim4 s16 TRIM4 s8 VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 5 % of one unit at 1.62 V

* 8 lsb, bypassed by TRIM3
xrx51 s8 ru51 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh51 ru51 r8_1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx52 r8_1 ru52 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh52 ru52 r8_2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx53 r8_2 ru53 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh53 ru53 r8_3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx54 r8_3 ru54 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh54 ru54 r8_4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx55 r8_4 ru55 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh55 ru55 r8_5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx56 r8_5 ru56 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh56 ru56 r8_6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx57 r8_6 ru57 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh57 ru57 r8_7 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx58 r8_7 ru58 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh58 ru58 s4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xtrim3 s8 TRIM3 s4 VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 5 % of one unit at 1.62 V

* 4 lsb, bypassed by TRIM2
xrx59 s4 ru59 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh59 ru59 r4_1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx60 r4_1 ru60 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh60 ru60 r4_2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx61 r4_2 ru61 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh61 ru61 r4_3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx62 r4_3 ru62 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh62 ru62 s2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xtrim2 s4 TRIM2 s2 VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 5 % of one unit at 1.62 V

* 2 lsb, bypassed by TRIM1
xrx63 s2 ru63 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh63 ru63 r2_1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xrx64 r2_1 ru64 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh64 ru64 s1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xtrim1 s2 TRIM1 s1 VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 5 % of one unit at 1.62 V

* 1 lsb, bypassed by TRIM0
xrx65 s1 ru65 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.15 $ string unit, xhigh part
xrh65 ru65 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13.75 $ string unit, high_po part
xtrim0 s1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 5 % of one unit at 1.62 V

* current outputs
* IBOPA, 10 units
xmibopa_0 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_1 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_2 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_3 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_4 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_5 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_6 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_7 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_8 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmibopa_9 IBOPA vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB3K1, 2 units
xmib3k1_0 IB3K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib3k1_1 IB3K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB3K2, 2 units
xmib3k2_0 IB3K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib3k2_1 IB3K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB3KC, 2 units
xmib3kc_0 IB3KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib3kc_1 IB3KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB20K1, 2 units
xmib20k1_0 IB20K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib20k1_1 IB20K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB20K2, 2 units
xmib20k2_0 IB20K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib20k2_1 IB20K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB20KC, 2 units
xmib20kc_0 IB20KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib20kc_1 IB20KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB100K1, 2 units
xmib100k1_0 IB100K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib100k1_1 IB100K1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB100K2, 2 units
xmib100k2_0 IB100K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib100k2_1 IB100K2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
* IB100KC, 2 units
xmib100kc_0 IB100KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xmib100kc_1 IB100KC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit

* wire-load estimates, to go once drawn
cibopa IBOPA VSS 50f
cib3k1 IB3K1 VSS 50f
cib3k2 IB3K2 VSS 50f
cib3kc IB3KC VSS 50f
cib20k1 IB20K1 VSS 50f
cib20k2 IB20K2 VSS 50f
cib20kc IB20KC VSS 50f
cib100k1 IB100K1 VSS 50f
cib100k2 IB100K2 VSS 50f
cib100kc IB100KC VSS 50f

.ends sieve_bias
