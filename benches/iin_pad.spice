* IIN pad estimate: pad, ESD and route, 3.1 to 3.4 pF over the corners
* the upper diode returns to the pad ring's quiet rail. On the macro's VDD, which the logic shares,
* its junction would carry supply ripple into IIN, and Rf would pass it to every output as signal.
xesdlow 0 iin sky130_fd_pr__diode_pw2nd_05v5_esd area=400 perim=80 $ 20 um square, 0.4 to 0.5 pF
xesdhigh iin padring sky130_fd_pr__diode_pd2nw_05v5_esd area=400 perim=80 $ matches xesdlow
vpadring padring 0 {vdd}
cpad iin 0 2.3p $ pad and route
