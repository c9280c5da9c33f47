* LNA start-up after a slow supply ramp, with the reference on time and late, and in low gain
.include ../ip/lna.spice

.param iref=50u

* SUPPLY AND REFERENCE
vdd VDD 0 pwl(0 0 10u {vdd})
iref VDD IBIAS pwl(0 0 10u {iref})
vgain gain_drive 0 pwl(0 0 10u {vdd})
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 pwl(0 0 10u {vdd})
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
rsource RF_IN 0 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.csparam iref={iref}

.control
* RAMP WITH THE REFERENCE
tran 20n 20u uic
meas tran on_time avg i(l.xdut.xls.l1) from=19.5u to=20u
let on_time_ma = 1e3 * on_time
meas tran supply avg i(vdd) from=19.5u to=20u
let idd_ma = -1e3 * supply

* REFERENCE 5 US AFTER THE SUPPLY
alter @iref[pwl] = [ 0 0 15u 0 15.1u $&iref ]
tran 20n 20u uic
meas tran late avg i(l.xdut.xls.l1) from=19.5u to=20u
let late_ma = 1e3 * late

* RAMP IN LOW GAIN
alter @iref[pwl] = [ 0 0 10u $&iref ]
alter @vgain[pwl] = [ 0 0 1 0 ]
tran 20n 20u uic
meas tran low_gain avg i(l.xdut.xls.l1) from=19.5u to=20u
let low_gain_ma = 1e3 * low_gain

* The first cases' figures stay in their own plots.
let on_time_ma = tran1.on_time_ma
let late_ma = tran2.late_ma
let idd_ma = tran1.idd_ma
let core_ma = on_time_ma
if late_ma < core_ma
  let core_ma = late_ma
end
if low_gain_ma < core_ma
  let core_ma = low_gain_ma
end
echo "on_time_ma = $&on_time_ma"
echo "late_ma = $&late_ma"
echo "low_gain_ma = $&low_gain_ma"
echo "core_ma = $&core_ma"
echo "idd_ma = $&idd_ma"
.endc
