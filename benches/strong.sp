* LNA single tones at f_tone stepped in available power, for the terminal stress of every core MOS
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 {vdd}
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
.param f_tone=2e9
vemf emf 0 dc 0 sin(0 1m {f_tone} 0)
rsource emf RF_IN 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.csparam f_tone={f_tone}

.control
* RECORD
* Every node voltage is kept, so the post finds each terminal of each core MOS from the netlist,
* plus the channel and junction currents of every finger of the gain switch in the model's own frame.
* Magic renumbers the devices at each extraction, so the fingers are looked up in the deck as run,
* and the script that names them is read before the save list is set (a save inside it is lost).
shell PYTHONPATH=$ROOT python3 -m measure.strong --netlist run.sp --probes switch.ngs
source switch.ngs
save all $switch_ids $switch_ijd $switch_ijs $switch_sdint

* Levels are available power in dBm, 1 dB apart around each mode's compression and rating.
* Each run starts from the operating point and stores only its last 2 ns, four periods or more.
set hg_levels = ( -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -12 -10 )
set lg_levels = ( -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -2 0 )

* HIGH GAIN
foreach level $hg_levels
  let peak = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vemf[sin] = [ 0 $&peak $&f_tone 0 ]
  tran 5p 22n 20n 5p
  set file = "strong_hg_{$level}.raw"
  write $file
  destroy all
end

* LOW GAIN
alter vgain dc = 0
foreach level $lg_levels
  let peak = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vemf[sin] = [ 0 $&peak $&f_tone 0 ]
  tran 5p 22n 20n 5p
  set file = "strong_lg_{$level}.raw"
  write $file
  destroy all
end
.endc
