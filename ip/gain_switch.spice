.subckt gain_switch D GAIN_HI EN BAND_LO_B VDD VDD_TANK VSS

* MODE BUFFER
* A NAND with EN, so power-down selects low gain whatever GAIN_HI says.
xmn1 gain_lo GAIN_HI gain_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small input load on the pin, twice the inverter's for the series pair
xmn1_enable gain_stack EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 gain_lo GAIN_HI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1_enable gain_lo EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pin's gates see the whole wiring of the chip (SG13G2 Layout Rules, section 7.1), so the net carries a
* protection diode: the drain of an off nMOS. The kit's dantenna stalls transients at 85 C.
xantenna_gain GAIN_HI VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; off, 1 um2 of drain diffusion on GAIN_HI
xmn2 switch_gate gain_lo VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; slews the 0.7 pF switch gate in under 1 ns
xmp2 switch_gate gain_lo VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u

* LOW-GAIN BRANCH
* The branch centres the step in its window: rsil is 35 % high at ss_hot_rhigh and 32 % low at ss_cold.
* Band 40 sees a higher tank Q, so the branch is longer there. The band short sits on the VDD side,
* where the open switch hides it from D in high gain.
xrlg D branch VSS rsil w=4u l=15.5u b=0  ; 29 ohm
xmsw branch switch_gate lg_return VDD_TANK sg13_lv_pmos w=480u l=0.13u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u  ; Ron 4.2 ohm, 9 % of the branch, so the step hardly follows the pMOS corner
xrlg_band lg_return VDD_TANK VSS rsil w=8u l=7.3u b=0  ; 6.8 ohm, band 40 only
xmshort lg_return BAND_LO_B VDD_TANK VDD_TANK sg13_lv_pmos w=480u l=0.13u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u  ; shorts the band-40 resistor in band 1

.ends gain_switch
