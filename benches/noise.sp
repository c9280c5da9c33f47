* LNA noise figure in both gain modes
.include ../ip/lna.spice

.param iref=50u

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS {iref}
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
* LOW GAIN
alter vgain dc = 0
noise v(RF_OUT) vsrc lin 31 1.8e9 2.1e9
setplot previous
wrdata noise_lg_spectrum.txt inoise_spectrum onoise_spectrum

* BAND 40, HIGH GAIN
* The reset drops every alter, so the source resistor is moved to 290 K again.
alterparam band_hi = 1
reset
op
let circuit_temp = @rsrc[temp]
alter rsrc dtemp = 16.85 - circuit_temp
noise v(RF_OUT) vsrc lin 11 2.3e9 2.4e9
setplot previous
wrdata noise_b40_spectrum.txt inoise_spectrum onoise_spectrum
.endc
