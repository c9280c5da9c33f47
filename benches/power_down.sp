* LNA power-down and wake-up by ENABLE, and S21 while powered down
.include ../ip/lna_core.spice
.include ../ip/inductor.spice

* ENABLE falls at t_fall and rises again t_off later. The currents are read over the last
* 0.4 us of that interval, and the wake-up over t_wake after the rise.
.param iref=50u
.param t_fall=100n t_off=5.5u t_wake=2u t_edge=1n

* SUPPLY
* Every supply pin of the IP and Ld share one source. The follower's drain has its own ammeter.
vsupply supply 0 {vdd}
vbuffer supply VDD_BUF 0
vpads VDD_PADS 0 {vdd}

* REFERENCE
* A pMOS mirror on its own supply at the corner's VDD. An ideal current source into the
* released pin would give ngspice a false operating point.
vreference reference_supply 0 {vdd}
iset pset 0 {iref}
xpset pset pset reference_supply reference_supply sg13_lv_pmos w=20u l=4u ng=4
xpsource reference_out pset reference_supply reference_supply sg13_lv_pmos w=20u l=4u ng=4
vpin reference_out IBIAS 0

* CONTROLS
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0
+ {t_fall + t_off} 0 {t_fall + t_off + t_edge} {vdd})
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* PORTS
vport1 RF_IN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RF_OUT 0 dc 0 ac 0 portnum 2 z0 50

* PADS
xesd_in_vdd VDD_PADS RF_IN 0 diodevdd_2kv
xesd_in_vss VDD_PADS RF_IN 0 diodevss_2kv
xesd_out_vdd VDD_PADS RF_OUT 0 diodevdd_2kv
xesd_out_vss VDD_PADS RF_OUT 0 diodevss_2kv

* BOARD PARTS
xlg RF_IN G lumped_inductor l=5.4n
xls S 0 lumped_inductor l=0.9n
xld supply D lumped_inductor l=2.8n

xcore G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS supply VDD_BUF supply 0 lna_core

.csparam t_stop={t_fall + t_off + t_wake}

.control
set wr_singlescale
set wr_vecnames

* POWER-DOWN AND WAKE-UP
* A 5 ns step resolves 0.5 % of the 1 us wake-up row.
tran 5n $&t_stop 0 5n
wrdata power_down.txt v(enable_drive) i(vsupply) i(vbuffer) i(l.xls.l1) v(xcore.g1) i(vpin)

* S21 WHILE POWERED DOWN
alter @venable[pwl] = [ 0 0 1 0 ]
sp lin 31 1.8e9 2.1e9
let s21_db = db(s_2_1)
meas sp s21_off_max_db max s21_db
.endc
