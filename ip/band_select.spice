.subckt band_select BAND_HI EN_B BAND_LO BAND_LO_B VDD VSS

* PIN BUFFER
* A NOR with EN_B, so power-down opens the band switch and its hold resistor draws nothing.
xmn1 band_lo_weak BAND_HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small input load on the pin
xmn1_enable band_lo_weak EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 band_lo_weak BAND_HI band_stack VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the inverter's for the series pair
xmp1_enable band_stack EN_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Like GAIN_HI, the pin's gates see the chip's wiring, so the net carries the drain of an off nMOS.
xantenna_band BAND_HI VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off, 1 um2 of drain diffusion on BAND_HI

* SWITCH DRIVERS
xmn2 BAND_LO_B band_lo_weak VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 BAND_LO_B band_lo_weak VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 BAND_LO BAND_LO_B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u  ; slews the 0.3 pF gate of the band switch in about 1 ns
xmp3 BAND_LO BAND_LO_B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends band_select
