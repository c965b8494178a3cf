* cells of the macro
.include ../cells/sieve_bias.spice
.include ../cells/sieve_opamp.spice
.include ../cells/sieve_tia_feedback.spice
.include ../cells/sieve_tia.spice
.include ../cells/sieve_ota_500.spice
.include ../cells/sieve_ota_3k.spice
.include ../cells/sieve_ota_20k.spice
.include ../cells/sieve_ota_100k.spice
.include ../cells/sieve_cmfb.spice
.include ../cells/sieve_lowpass_500.spice
.include ../cells/sieve_lowpass_3k.spice
.include ../cells/sieve_lowpass_20k.spice
.include ../cells/sieve_lowpass_100k.spice
.include ../cells/field_sieve.spice
.include fixture.spice

* KLU cuts the factor time of every step
.option klu
