Schematic core with the band-switched return of the gain switch for the strong-input tests
.subckt gain_switch D GAIN_HI BAND_LO_B VDD VSS
xmn1 gain_lo GAIN_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 switch_gate gain_lo VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmn2 switch_gate gain_lo VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xrlg D branch VSS rsil w=4u l=17u b=0
xmsw branch switch_gate lg_return VDD sg13_lv_pmos w=480u l=0.13u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u
xrlg_band lg_return VDD VSS rsil w=8u l=7.3u b=0
xmshort lg_return BAND_LO_B VDD VDD sg13_lv_pmos w=480u l=0.13u ng=96
.ends gain_switch

.subckt lna_core G D GAIN_HI BAND_LO_B VDD VSS
xm1 D G VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xswitch D GAIN_HI BAND_LO_B VDD VSS gain_switch
.ends lna_core

xdut in d gain_hi band_lo_b vdd 0 lna_core
.end
