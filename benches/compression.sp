* LNA 2 GHz compression sweep in both gain modes, to place the tone levels
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k

* SOURCE AND LOAD
vemf emf 0 dc 0 sin(0 1m 2e9 0)
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI IBIAS VDD 0 lna

.control
set wr_singlescale
set wr_vecnames

* EMF peaks in V, 2 dB apart from -44 to +2 dBm available
set levels = ( 4m 5.04m 6.34m 7.98m 10.0m 12.6m 15.9m 20.0m 25.2m 31.7m 39.9m 50.2m 63.2m 79.6m 100m 126m 159m 200m 252m 317m 399m 502m 632m 796m )

* HIGH GAIN
foreach level $levels
  alter @vemf[sin] = [ 0 $level 2e9 0 ]
  tran 2.5p 40n
  set file = "compression_hg_{$level}.txt"
  wrdata $file v(emf) v(rf_out)
  destroy all
end

* LOW GAIN
alter vgain dc = 0
foreach level $levels
  alter @vemf[sin] = [ 0 $level 2e9 0 ]
  tran 2.5p 40n
  set file = "compression_lg_{$level}.txt"
  wrdata $file v(emf) v(rf_out)
  destroy all
end
.endc
