Schematic core with the gain switch for the strong-input tests
.subckt gain_switch D GAIN_HI VDD VSS
xmn1 gain_lo GAIN_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 switch_gate gain_lo VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmn2 switch_gate gain_lo VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xrlg D branch VSS rsil w=4u l=21.5u b=0
xmsw branch switch_gate VDD VDD sg13_lv_pmos w=480u l=0.13u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u
.ends gain_switch

.subckt lna_core G D GAIN_HI VDD VSS
xm1 D G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xswitch D GAIN_HI VDD VSS gain_switch
.ends lna_core

xdut in d gain_hi vdd 0 lna_core
.end
