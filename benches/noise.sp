* LNA noise figure in high gain
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI IBIAS VDD 0 lna

.include noise_path.spice
