Sine through a 50 ohm divider, sampled like the tone bench
vemf emf 0 dc 0 sin(0.1 0.2 2e9 0 0 30)
r_source emf rf_out 50
r_load rf_out 0 50

.control
tran 2.5p 10n 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(emf) v(rf_out)
.endc
.end
