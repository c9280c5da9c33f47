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

* WIRE LOADS
* Estimated until the core is drawn: about 250 um of top-metal route per pin.
xwire_g G VSS cparasitic c=50f
xwire_s S VSS cparasitic c=50f
xwire_d D VSS cparasitic c=50f
xwire_out RF_OUT VSS cparasitic c=50f
.ends lna_core
