* LNA two tones at f_low and f_high, two levels a mode, for IM3 and the input intercept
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
* The record below holds two periods of the tone spacing, so keep the tones 50 MHz apart.
.param f_low=2e9 f_high=2.05e9
vtone1 emf tone2 dc 0 sin(0 1m {f_low} 0)
vtone2 tone2 0 dc 0 sin(0 1m {f_high} 0)
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

* IM3 lies 50 to 60 dB under the tones, so the amplitudes need a tight reltol.
.option reltol=1e-5

.csparam f_low={f_low} f_high={f_high}

.control
set wr_singlescale
set wr_vecnames
save emf rf_out

* The bias starts from the operating point and the tones settle within one 20 ns period,
* so the post reads the two periods from 40 to 80 ns and compares them. Output is kept
* from 36 ns, because the resampler needs points on both sides of 40 ns.

* HIGH GAIN
* EMF peaks a tone for -35 and -30 dBm available
alter @vtone1[sin] = [ 0 11.247m $&f_low 0 ]
alter @vtone2[sin] = [ 0 11.247m $&f_high 0 ]
tran 2.5p 80n 36n
wrdata twotone_hg_1.txt v(emf) v(rf_out)
destroy all
alter @vtone1[sin] = [ 0 20.000m $&f_low 0 ]
alter @vtone2[sin] = [ 0 20.000m $&f_high 0 ]
tran 2.5p 80n 36n
wrdata twotone_hg_2.txt v(emf) v(rf_out)
destroy all

* LOW GAIN
* EMF peaks a tone for -25 and -20 dBm available
alter vgain dc = 0
alter @vtone1[sin] = [ 0 35.566m $&f_low 0 ]
alter @vtone2[sin] = [ 0 35.566m $&f_high 0 ]
tran 2.5p 80n 36n
wrdata twotone_lg_1.txt v(emf) v(rf_out)
destroy all
alter @vtone1[sin] = [ 0 63.246m $&f_low 0 ]
alter @vtone2[sin] = [ 0 63.246m $&f_high 0 ]
tran 2.5p 80n 36n
wrdata twotone_lg_2.txt v(emf) v(rf_out)
destroy all
.endc
