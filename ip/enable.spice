.subckt enable ENABLE EN EN_B VDD VSS

* PIN BUFFER
xmn1 EN_B ENABLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small input load on the pin
xmp1 EN_B ENABLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Like GAIN_HI, the pin's gates see the chip's wiring, so the net carries the drain of an off nMOS.
xantenna_enable ENABLE VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off, 1 um2 of drain diffusion on ENABLE
xmn2 EN EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 EN EN_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends enable
