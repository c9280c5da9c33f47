* LNA on a board through bond wires
* The IP's supply and ground pins each reach the board through lbond and rbond, with the pads'
* ESD diodes on the die side. Ls returns to the board's ground on its own, and Ld and VDD_TANK
* sit on the board's VDD, which the board decouples. The bench drives the board end of the VDD
* and VDD_BUF wires (PIN_VDD, PIN_VDD_BUF) and the board's VDD, so that ripple can be put on
* either. The board's ground is node 0.
.include ../ip/lna_core.spice
.include ../ip/inductor.spice

.subckt packaged_lna RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS PIN_VDD PIN_VDD_BUF BOARD_VDD
+ lbond=0.5n rbond=0.1 lground=0.5n

* BOND WIRES
lvdd PIN_VDD vdd_wire {lbond}
rvdd vdd_wire vdd_die {rbond}
lbuf PIN_VDD_BUF buf_wire {lbond}
rbuf buf_wire buf_die {rbond}
ltank BOARD_VDD tank_wire {lbond}
rtank tank_wire tank_die {rbond}
lvss 0 vss_wire {lground}
rvss vss_wire vss_die {rbond}

* BOARD PARTS
xlg RF_IN G lumped_inductor l=5.4n
xls S 0 lumped_inductor l=0.9n
xld BOARD_VDD D lumped_inductor l=2.8n

* PADS
xesd_in_vdd vdd_die RF_IN vss_die diodevdd_2kv
xesd_in_vss vdd_die RF_IN vss_die diodevss_2kv
xesd_out_vdd vdd_die RF_OUT vss_die diodevdd_2kv
xesd_out_vss vdd_die RF_OUT vss_die diodevss_2kv

xcore G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS vdd_die buf_die tank_die vss_die lna_core
.ends packaged_lna
