* LNA 2 GHz compression sweep in both gain modes, to place the tone levels
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 {vdd}
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
vemf emf 0 dc 0 sin(0 1m 2e9 0)
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.control
set wr_singlescale
set wr_vecnames
save emf rf_out

* EMF peaks in V, 3 dB apart from -44 to +1 dBm available
set levels = ( 3.991m 5.637m 7.962m 11.25m 15.89m 22.44m 31.70m 44.77m 63.25m 89.34m 126.2m 178.3m 251.8m 355.7m 502.4m 709.6m )

* Each level starts from the operating point, and the gain settles well inside 8 ns,
* so 10 ns records are enough for a DFT over the last four periods.

* HIGH GAIN
foreach level $levels
  alter @vemf[sin] = [ 0 $level 2e9 0 ]
  tran 2.5p 10n
  set file = "compression_hg_{$level}.txt"
  wrdata $file v(emf) v(rf_out)
  destroy all
end

* LOW GAIN
alter vgain dc = 0
foreach level $levels
  alter @vemf[sin] = [ 0 $level 2e9 0 ]
  tran 2.5p 10n
  set file = "compression_lg_{$level}.txt"
  wrdata $file v(emf) v(rf_out)
  destroy all
end
.endc
