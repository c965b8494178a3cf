.subckt sieve_tia_feedback IN OUT VSS

* rf, 1.027 Mohm
* high_po alone, since a long xhigh_po body admits a false operating point at kilovolts.
* nine segments spread the model's end capacitance along the string as a drawn resistor would.
xr1 IN n1 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0 $ nine equal segments of about 114 kohm
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr8 n7 n8 VSS sky130_fd_pr__res_high_po w=0.35 l=114.0
xr9 n8 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=114.0

* cf
xcf IN OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, with the opamp at 60 MHz the closed loop stays flat past 100 kHz

.ends
