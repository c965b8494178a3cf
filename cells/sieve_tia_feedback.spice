.subckt sieve_tia_feedback IN OUT VSS

* rf, 1.06 Mohm
* a third of it is xhigh_po so that the string tc lands near -0.4e-3/K.
* nine segments spread the model's end capacitance along the string as in the drawn resistor.
xr1 IN n1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.27 $ 115 kohm
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm
xr4 n3 n4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.27 $ 115 kohm
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm
xr7 n6 n7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=36.27 $ 115 kohm
xr8 n7 n8 VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm
xr9 n8 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=119.3 $ 120 kohm

* cf
xcf IN OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, with the opamp at 60 MHz the closed loop stays flat past 100 kHz

.ends
