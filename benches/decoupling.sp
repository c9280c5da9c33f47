* On-die decoupling alone: gate leakage, capacitance and series resistance at 2 GHz
.include ../ip/decoupling.spice

* SUPPLIES
* The 1 H feeds hold DC and leave the AC test currents to the decoupling.
vdd supply 0 {vdd}
lvdd supply VDD 1
vbuf supply_buf 0 {vdd}
lbuf supply_buf VDD_BUF 1
itest_vdd 0 VDD dc 0 ac 1
itest_buf 0 VDD_BUF dc 0 ac 0

xdecoupling VDD VDD_BUF 0 decoupling

.control
op
let leak_vdd_ua = -i(vdd) * 1e6
let leak_buf_ua = -i(vbuf) * 1e6
let leak_ua = leak_vdd_ua + leak_buf_ua
print leak_vdd_ua leak_buf_ua leak_ua

* The channel, contacted at both ends, adds a twelfth of its end-to-end resistance in series
* at frequencies the quasi-static model treats as DC. Estimated here from the channel conductance.
let esr_channel_vdd_ohm = 1 / (12 * @n.xdecoupling.xcvdd.nsg13_lv_pmos[gds])
let gds_buf = @n.xdecoupling.xcbuf_left.nsg13_lv_pmos[gds] + @n.xdecoupling.xcbuf_centre.nsg13_lv_pmos[gds]
let esr_channel_buf_ohm = 1 / (12 * gds_buf)
print esr_channel_vdd_ohm esr_channel_buf_ohm

ac lin 1 2e9 2e9
let r_vdd_ohm = real(v(VDD))
let c_vdd_pf = -1e12 / (2 * pi * 2e9 * imag(v(VDD)))
print r_vdd_ohm c_vdd_pf

alter itest_vdd ac = 0
alter itest_buf ac = 1
ac lin 1 2e9 2e9
let r_buf_ohm = real(v(VDD_BUF))
let c_buf_pf = -1e12 / (2 * pi * 2e9 * imag(v(VDD_BUF)))
print r_buf_ohm c_buf_pf
.endc
