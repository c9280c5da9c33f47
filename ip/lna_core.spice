.include cascode.spice
.include tank.spice
.include gain_switch.spice
.include buffer.spice
.include bias.spice

.subckt lna_core G S D RF_OUT GAIN_HI IBIAS VDD VSS
xcascode G S D G1 G2 VSS cascode
xtank D VDD VSS tank
xswitch D GAIN_HI VDD VSS gain_switch
xbuffer D RF_OUT B4 VDD VSS buffer
xbias IBIAS G1 G2 B4 VDD VSS bias

.ends lna_core
