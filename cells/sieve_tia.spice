.subckt sieve_tia IIN VREF VOUT IB VDD VSS
xopamp VREF IIN VOUT IB VDD VSS sieve_opamp
xfeedback IIN VOUT VSS sieve_tia_feedback
.ends
