* LNA noise sources at 2 GHz in high gain
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI IBIAS VDD 0 lna

* SOURCE AND LOAD
vsrc nsrc 0 dc 0 ac 1
rsrc nsrc RF_IN 50
rload RF_OUT 0 50 noisy=0

.control
op
let circuit_temp = @rsrc[temp]
alter rsrc dtemp = 16.85 - circuit_temp

* One point with a summary keeps each device's output noise density, in V per root Hz.
noise v(RF_OUT) vsrc lin 1 2e9 2e9 1
setplot noise1
print all
.endc
