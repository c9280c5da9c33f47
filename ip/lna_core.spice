.include cascode.spice
.include tank.spice
.include gain_switch.spice
.include buffer.spice
.include bias.spice
.include decoupling.spice
.include enable.spice
.include band_select.spice

.subckt lna_core G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VDD_BUF VDD_TANK VSS
xcascode G S D G1 G2 VSS cascode
xtank D BAND_LO VDD_TANK VSS tank
xswitch D GAIN_HI EN BAND_LO_B VDD VDD_TANK VSS gain_switch
xbuffer D RF_OUT B4 VDD_BUF VSS buffer
xbias IBIAS G1 G2 B4 EN EN_B VDD VSS bias
xdecoupling VDD VDD_BUF VSS decoupling
xenable ENABLE EN EN_B VDD VSS enable
xband BAND_HI EN_B BAND_LO BAND_LO_B VDD VSS band_select

.ends lna_core
