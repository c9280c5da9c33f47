.subckt tank D BAND_LO VDD_TANK VSS

* DAMPING RESISTOR
xrd D VDD_TANK VSS rsil w=2u l=55u b=0  ; 195 ohm, damps band 40 for mu at ff_cold in the package

* BAND CAPACITOR
* Switched in for 1.8 to 2.1 GHz. D carries about 1.5 pF of devices and wiring, so 2.3 to 2.4 GHz takes
* no fixed capacitor and Ld of 2.8 nH.
xcband D band_plate cap_cmim w=24.5u l=24.5u  ; 0.9 pF, the band-1 centre with Ld of 2.8 nH
xmband band_plate BAND_LO VSS VSS sg13_lv_nmos w=170u l=0.13u ng=34
+ as=32.8p ad=32.3p ps=186.7u pd=183u  ; 5 ohm at ss_hot, a switched Q near 20 at 2 GHz
* Off, the plate rests at VDD_TANK, so the drain junction stays reverse-biased while D swings.
xrhold band_plate VDD_TANK VSS rhigh w=0.5u l=18u b=0  ; about 48 kohm, 28 uA at 1.32 V with the switch on

.ends tank
