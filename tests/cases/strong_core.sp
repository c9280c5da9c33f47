Core hierarchy for the strong-input tests
.include strong_blocks.spice

.subckt lna RF_IN D GAIN_HI VDD VSS
xcore RF_IN D GAIN_HI VDD VSS lna_core
.ends lna

xdut in d gain_hi vdd 0 lna
xoutside d in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.end
