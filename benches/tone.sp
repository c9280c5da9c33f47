* LNA single 2 GHz tones at three levels a mode, for the cubic fit and its check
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

* The lowest level compresses the gain by about 1e-3, so the amplitudes need a tight reltol.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save emf rf_out

* Each record starts from the operating point and is 10 ns long. The gain settles within a few
* parts in 1e6 by then, and the post takes its DFT over the periods from 7 ns.

* HIGH GAIN
* EMF peaks for -35, -32.5 and -30 dBm available
alter @vemf[sin] = [ 0 11.2468m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_hg_1.txt v(emf) v(rf_out)
destroy all
alter @vemf[sin] = [ 0 14.9979m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_hg_2.txt v(emf) v(rf_out)
destroy all
alter @vemf[sin] = [ 0 20.0000m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_hg_3.txt v(emf) v(rf_out)
destroy all

* LOW GAIN
* EMF peaks for -25, -22.5 and -20 dBm available
alter vgain dc = 0
alter @vemf[sin] = [ 0 35.5656m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_lg_1.txt v(emf) v(rf_out)
destroy all
alter @vemf[sin] = [ 0 47.4275m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_lg_2.txt v(emf) v(rf_out)
destroy all
alter @vemf[sin] = [ 0 63.2456m 2e9 0 ]
tran 2.5p 10n 0 2.5p
wrdata tone_lg_3.txt v(emf) v(rf_out)
destroy all
.endc
