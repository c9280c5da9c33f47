* LNA single 2 GHz tones at three levels a mode, for the cubic fit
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

* A 3 dB error of the fit is 1e-3 of the fundamental, so the amplitudes need a tight reltol.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames

* HIGH GAIN
* EMF peaks 16, 11 and 6 dB below the input 1 dB compression at tt (-19.3 dBm)
alter @vemf[sin] = [ 0 10.84m 2e9 0 ]
tran 2.5p 40n
wrdata tone_hg_1.txt v(emf) v(rf_out)
alter @vemf[sin] = [ 0 19.28m 2e9 0 ]
tran 2.5p 40n
wrdata tone_hg_2.txt v(emf) v(rf_out)
alter @vemf[sin] = [ 0 34.28m 2e9 0 ]
tran 2.5p 40n
wrdata tone_hg_3.txt v(emf) v(rf_out)

* LOW GAIN
* EMF peaks 16, 11 and 6 dB below the input 1 dB compression at tt (-9.6 dBm)
alter vgain dc = 0
alter @vemf[sin] = [ 0 33.04m 2e9 0 ]
tran 2.5p 40n
wrdata tone_lg_1.txt v(emf) v(rf_out)
alter @vemf[sin] = [ 0 58.75m 2e9 0 ]
tran 2.5p 40n
wrdata tone_lg_2.txt v(emf) v(rf_out)
alter @vemf[sin] = [ 0 104.48m 2e9 0 ]
tran 2.5p 40n
wrdata tone_lg_3.txt v(emf) v(rf_out)
.endc
