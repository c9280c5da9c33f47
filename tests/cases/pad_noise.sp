Matched 6 dB pad through the noise bench path
.temp 27

* PAD
r_shunt_in RF_IN 0 150
r_series RF_IN RF_OUT 37.5
r_shunt_out RF_OUT 0 150

.include ../../benches/noise_path.spice
.end
