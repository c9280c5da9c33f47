Flat extracted core for the strong-input tests
.include strong_extracted.spice

.subckt lna RF_IN D GAIN_HI VDD VSS
xcore RF_IN D GAIN_HI VDD VSS lna_core
.ends lna

xdut in d gain_hi vdd 0 lna
.end
