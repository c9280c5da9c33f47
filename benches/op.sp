* LNA operating point of the cascode and buffer in high gain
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
rsource RF_IN 0 50
rload RF_OUT 0 50

* PADS
.include pads.spice

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna

.control
op

* M1 AND M2
* The PSP card reports the intrinsic and overlap capacitances apart, so both are summed.
let m1_id_ma = 1e3 * @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[ids]
let m1_gm_ms = 1e3 * @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[gm]
let m1_cgs_ff = 1e15 * (@n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[cgs] + @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[cgsol])
let m1_cgd_ff = 1e15 * (@n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[cgdol])
let m1_vgs = @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[vgs]
let m1_vds = @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xcascode.xm1.nsg13_lv_nmos[vdss]
let m2_gm_ms = 1e3 * @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[gm]
let m2_vds = @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[vds]
echo "m1_id_ma = $&m1_id_ma"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m1_cgs_ff = $&m1_cgs_ff"
echo "m1_cgd_ff = $&m1_cgd_ff"
echo "m1_vgs = $&m1_vgs"
echo "m1_vds = $&m1_vds"
echo "m1_vdsat = $&m1_vdsat"
echo "m2_gm_ms = $&m2_gm_ms"
echo "m2_vds = $&m2_vds"

* BUFFER
let m3_id_ma = 1e3 * @n.xdut.xcore.xbuffer.xm3.nsg13_lv_nmos[ids]
let m4_vds = @n.xdut.xcore.xbuffer.xm4.nsg13_lv_nmos[vds]
let m4_vdsat = @n.xdut.xcore.xbuffer.xm4.nsg13_lv_nmos[vdss]
echo "m3_id_ma = $&m3_id_ma"
echo "m4_vds = $&m4_vds"
echo "m4_vdsat = $&m4_vdsat"

* BIAS AND SUPPLY
let replica_ua = 1e6 * @n.xdut.xcore.xbias.xm1replica.nsg13_lv_nmos[ids]
let ibias_v = v(IBIAS)
let supply_ma = -1e3 * i(vdd)
echo "replica_ua = $&replica_ua"
echo "ibias_v = $&ibias_v"
echo "supply_ma = $&supply_ma"
.endc
