* LNA in its package, S-parameters at the board in both gain modes
.include package.spice

.param lbond=0.5n lground=0.5n

* BOARD SUPPLY AND REFERENCE
vdd BOARD_VDD 0 {vdd}
iref BOARD_VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 {vdd}
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* PORTS ON THE BOARD
vport1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS BOARD_VDD BOARD_VDD BOARD_VDD packaged_lna lbond={lbond} lground={lground}

.control
let Rbase = 50
sp lin 991 0.1e9 10e9
wrs2p hg.s2p

alter vgain dc = 0
sp lin 991 0.1e9 10e9
wrs2p lg.s2p

* BAND 40
alterparam band_hi = 1
reset
sp lin 991 0.1e9 10e9
wrs2p hg_b40.s2p

alter vgain dc = 0
sp lin 991 0.1e9 10e9
wrs2p lg_b40.s2p
.endc
