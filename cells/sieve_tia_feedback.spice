.subckt sieve_tia_feedback IN OUT VSS

* rf, about 1.07 Mohm at 27 C
* xhigh_po alone would pull the gain to 117.5 dBOhm at fast and 122.0 at slow, so every unit puts
* high_po in series with it, which brings the unit to about -0.42e-3/K at 2000 ohm/sq.
* nine units spread the end capacitance along the string as a drawn resistor would.
xrx1 IN m1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75 $ xhigh_po share, about 31 % of the unit
xrh1 m1 n1 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8 $ high_po share, sets the coefficient
xrx2 n1 m2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh2 m2 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx3 n2 m3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh3 m3 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx4 n3 m4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh4 m4 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx5 n4 m5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh5 m5 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx6 n5 m6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh6 m6 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx7 n6 m7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh7 m7 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx8 n7 m8 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh8 m8 n8 VSS sky130_fd_pr__res_high_po w=0.35 l=81.8
xrx9 n8 m9 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=11.75
xrh9 m9 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=81.8

* cf
xcf IN OUT sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.194 pF, Rf*Cf as before, so the 100 kHz channel keeps its response

.ends
