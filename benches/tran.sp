* LNA from power-up: idle current, then a 2 GHz tone in high gain and low gain
.include ../ip/lna.spice

* The M1 gate feed charges Cb with a time constant near 150 ns, so the power-up record is long
* and coarse. The tone record then starts from the operating point, and the post script holds
* its idle current to the powered-up one, so only the tone runs at the fine step.
.param t_ramp=20n t_settle=1500n iref=50u
.param t_tone=2n t_switch=30n t_stop=60n
* Incident wave of 3.162 mV peak, -40 dBm available from 50 ohm
.param emf_peak=6.3246m

* SUPPLY AND REFERENCE
vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
iref VDD IBIAS pwl(0 0 {t_ramp} {iref})
vgain gain_drive 0 pwl(0 0 {t_ramp} {vdd})
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 pwl(0 0 {t_ramp} {vdd})
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
vemf emf 0 dc 0 sin(0 {emf_peak} 2e9 {2*t_settle})
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.csparam t_settle={t_settle} t_switch={t_switch} t_tone={t_tone} emf_peak={emf_peak} t_stop={t_stop}
.csparam iref={iref}

.control
set wr_singlescale
set wr_vecnames

* POWER-UP
tran 1n $&t_settle
* The core current is read in Ls, since Rd shares the DC path of Ld.
wrdata ramp.txt i(vdd) i(l.xdut.xls.l1)
let supply = v(vdd)[length(v(vdd)) - 1]
let edge = t_switch + 100p

* TONE FROM THE OPERATING POINT
* An 8 ps step keeps more than 60 points in each period of the tone.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @iref[pwl] = [ 0 $&iref 1 $&iref ]
alter @venable[pwl] = [ 0 $&supply 1 $&supply ]
alter @vgain[pwl] = [ 0 $&supply $&t_switch $&supply $&edge 0 ]
alter @vemf[sin] = [ 0 $&emf_peak 2e9 $&t_tone ]
tran 8p $&t_stop
wrdata tran.txt v(emf) v(rf_out) v(gain_drive) i(vdd)
.endc
