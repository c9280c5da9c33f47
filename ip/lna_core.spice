.include cascode.spice
.include tank.spice
.include gain_switch.spice
.include buffer.spice
.include bias.spice
.include decoupling.spice
.include enable.spice

.subckt lna_core G S D RF_OUT GAIN_HI ENABLE IBIAS VDD VDD_BUF VDD_TANK VSS
xcascode G S D G1 G2 VSS cascode
xtank D VDD_TANK VSS tank
xswitch D GAIN_HI EN VDD VDD_TANK VSS gain_switch
xbuffer D RF_OUT B4 VDD_BUF VSS buffer
xbias IBIAS G1 G2 B4 EN EN_B VDD VSS bias
xdecoupling VDD VDD_BUF VSS decoupling
xenable ENABLE EN EN_B VDD VSS enable

.ends lna_core
