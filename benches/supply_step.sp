* Packaged LNA after a 50 mV step on the board's supply, RF_IN on a 20 ohm source
.include package.spice

.param lground=0.5n
.param t_step=1n t_edge=20p t_stop=12n supply_step=50m

* BOARD SUPPLY AND REFERENCE
vdd BOARD_VDD 0 pwl(0 {vdd} {t_step} {vdd} {t_step + t_edge} {vdd + supply_step})
iref BOARD_VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 {vdd}
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
* A 20 ohm source sits nearer the unstable region of a high-gain input than 50 ohm does.
rsource RF_IN 0 20
rload RF_OUT 0 50

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS BOARD_VDD BOARD_VDD BOARD_VDD packaged_lna lground={lground}

.csparam t_stop={t_stop}

.control
set wr_singlescale
set wr_vecnames

tran 2p $&t_stop
wrdata step_hg.txt v(rf_out)

alter vgain dc = 0
tran 2p $&t_stop
wrdata step_lg.txt v(rf_out)
.endc
