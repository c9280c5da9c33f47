Matched 6 dB pad between two 50 ohm ports
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

* PAD
r_shunt_in in 0 150
r_series in out 37.5
r_shunt_out out 0 150

* Steps of 10 MHz put 1.8, 2.0 and 2.1 GHz on the grid.
.control
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p pad.s2p
.endc
.end
