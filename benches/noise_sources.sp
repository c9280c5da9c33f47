* LNA noise sources at 2 GHz in high gain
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

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.include noise_path.spice

.control
* One point with a summary keeps each device's output noise density, in V per root Hz.
noise v(RF_OUT) vsrc lin 1 2e9 2e9 1
print all
.endc
