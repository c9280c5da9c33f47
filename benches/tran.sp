* LNA from power-up: idle current, a 2 GHz tone in high gain, then low gain
.include ../ip/lna.spice

* The M1 gate feed charges Cb with a time constant near 150 ns, so the tone waits for the bias.
.param t_ramp=20n t_tone=1500n t_switch=1600n t_stop=1700n
* Incident wave of 3.162 mV peak, -40 dBm available from 50 ohm
.param emf_peak=6.3246m

* SUPPLY AND REFERENCE
vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
iref VDD IBIAS pwl(0 0 {t_ramp} 50u)
vgain gain_drive 0 pwl(0 0 {t_ramp} {vdd} {t_switch} {vdd} {t_switch+100p} 0)
rgain gain_drive GAIN_HI 1k

* SOURCE AND LOAD
vemf emf 0 dc 0 sin(0 {emf_peak} 2e9 {t_tone})
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI IBIAS VDD 0 lna

* An 8 ps step keeps more than 60 points in each period of the tone.
.tran 8p {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
* The core current is read in Ls, since Rd shares the DC path of Ld.
wrdata tran.txt v(emf) v(rf_out) v(gain_drive) i(vdd) i(l.xdut.xls.l1)
.endc
