.subckt field_sieve IIN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT500P OUT500N OUT3P OUT3N OUT20P OUT20N OUT100P OUT100N VDD VSS

xbias TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ibopa ib3k1 ib3k2 ib3kc ib20k1 ib20k2 ib20kc ib100k1 ib100k2 ib100kc ib500_1 ib500_2 ib500_c VDD VSS sieve_bias

xtia IIN VREF vtia ibopa VDD VSS sieve_tia

xlowpass500 vtia VREF VREF OUT500P OUT500N ib500_1 ib500_2 ib500_c VDD VSS sieve_lowpass_500
xlowpass3k vtia VREF VREF OUT3P OUT3N ib3k1 ib3k2 ib3kc VDD VSS sieve_lowpass_3k
xlowpass20k vtia VREF VREF OUT20P OUT20N ib20k1 ib20k2 ib20kc VDD VSS sieve_lowpass_20k
xlowpass100k vtia VREF VREF OUT100P OUT100N ib100k1 ib100k2 ib100kc VDD VSS sieve_lowpass_100k

* wire-load estimate: VREF runs from its pin to the TIA and every section
cwire_vref VREF VSS 150f

.ends field_sieve
