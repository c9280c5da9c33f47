* LNA high-gain tone gain 1 us after ENABLE rises, against the gain from the operating point
.include ../ip/lna_core.spice
.include ../ip/inductor.spice

* The tone starts 20 ns before its window, so the input network has settled, and the window is
* 20 periods from 1 us after ENABLE rises. Before the tone the time step is left to grow.
.param iref=50u
.param t_rise=20n t_edge=1n t_window=1u t_lead=20n t_read=10n
* Incident wave of 3.162 mV peak, -40 dBm available from 50 ohm
.param emf_peak=6.3246m

* SUPPLY
vsupply supply 0 {vdd}
vpads VDD_PADS 0 {vdd}

* REFERENCE
* The same pMOS mirror on its own supply as on the power-down bench
vreference reference_supply 0 {vdd}
iset pset 0 {iref}
xpset pset pset reference_supply reference_supply sg13_lv_pmos w=20u l=4u ng=4
xpsource IBIAS pset reference_supply reference_supply sg13_lv_pmos w=20u l=4u ng=4

* CONTROLS
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vdd})
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
vemf emf 0 dc 0 sin(0 {emf_peak} 2e9 {t_rise + t_edge + t_window - t_lead})
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
xesd_in_vdd VDD_PADS RF_IN 0 diodevdd_2kv
xesd_in_vss VDD_PADS RF_IN 0 diodevss_2kv
xesd_out_vdd VDD_PADS RF_OUT 0 diodevdd_2kv
xesd_out_vss VDD_PADS RF_OUT 0 diodevss_2kv

* BOARD PARTS
xlg RF_IN G lumped_inductor l=5.4n
xls S 0 lumped_inductor l=0.9n
xld supply D lumped_inductor l=2.8n

xcore G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS supply supply supply 0 lna_core

.csparam t_wake_stop={t_rise + t_edge + t_window + t_read}
.csparam t_lead={t_lead} t_read={t_read} emf_peak={emf_peak} supply_level={vdd}

.control
set wr_singlescale
set wr_vecnames

* WAKE-UP WITH THE TONE
* A tighter truncation-error bound keeps more than 50 points in each period of the tone.
option trtol=1
tran 1n $&t_wake_stop 0 1n
wrdata wake.txt v(emf) v(rf_out) v(enable_drive)

* FROM THE OPERATING POINT
let t_stop = t_lead + t_read
alter @venable[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @vemf[sin] = [ 0 $&emf_peak 2e9 0 ]
tran 1n $&t_stop 0 1n
wrdata steady.txt v(emf) v(rf_out) v(enable_drive)
.endc
