* LNA from power-up: idle current, a 2 GHz tone in both gain modes, then 2.35 GHz across the change to band 40
.include ../ip/lna.spice

* The M1 gate feed charges Cb with a time constant near 150 ns, so the power-up record is long
* and coarse. The tone record then starts from the operating point, and the post script holds
* its idle current to the powered-up one, so only the tone runs at the fine step.
.param t_ramp=20n t_settle=1500n iref=50u

* The tone is at 2 GHz in high gain from t_tone and in low gain from t_switch, then at 2.35 GHz in
* high gain from t_return and in band 40 from t_band. The post needs twice its 20-period gain
* window on either side of each change, which sets the times.
.param t_tone=2n t_switch=23n t_return=44n t_band=49.1n t_stop=67n
.param f_band40=2.35e9
* Incident wave of 3.162 mV peak, -40 dBm available from 50 ohm
.param emf_peak=6.3246m

* SUPPLY AND REFERENCE
vdd VDD 0 pwl(0 0 {t_ramp} {vdd})
iref VDD IBIAS pwl(0 0 {t_ramp} {iref})
vgain gain_drive 0 pwl(0 0 {t_ramp} {vdd})
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 pwl(0 0 {t_ramp} {vdd})
renable enable_drive ENABLE 1k
* Band 1 until the tone record
vband band_drive 0 pwl(0 0 1 0)
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
* The 2 GHz tone ends where a tone of opposite sign starts, a whole number of periods after it,
* and the band-40 tone starts there too.
vemf emf tone_end dc 0 sin(0 {emf_peak} 2e9 {2*t_settle})
vtone_end tone_end tone_band40 dc 0 sin(0 0 2e9 0)
vtone_band40 tone_band40 0 dc 0 sin(0 0 {f_band40} 0)
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.csparam t_settle={t_settle} t_switch={t_switch} t_tone={t_tone} emf_peak={emf_peak} t_stop={t_stop}
.csparam t_return={t_return} t_band={t_band} f_band40={f_band40}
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
let return_start = t_return - 100p
let band_edge = t_band + 100p
let cancel_peak = -emf_peak

* TONE FROM THE OPERATING POINT
* An 8 ps step keeps more than 50 points in each period of either tone.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @iref[pwl] = [ 0 $&iref 1 $&iref ]
alter @venable[pwl] = [ 0 $&supply 1 $&supply ]
alter @vgain[pwl] = [ 0 $&supply $&t_switch $&supply $&edge 0 $&return_start 0 $&t_return $&supply ]
alter @vband[pwl] = [ 0 0 $&t_band 0 $&band_edge $&supply ]
alter @vemf[sin] = [ 0 $&emf_peak 2e9 $&t_tone ]
alter @vtone_end[sin] = [ 0 $&cancel_peak 2e9 $&t_return ]
alter @vtone_band40[sin] = [ 0 $&emf_peak $&f_band40 $&t_return ]
tran 8p $&t_stop
wrdata tran.txt v(emf) v(rf_out) v(gain_drive) v(band_drive) i(vdd)
.endc
