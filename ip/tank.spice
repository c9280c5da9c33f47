.subckt tank D VDD_TANK VSS

* TUNING CAPACITOR
xcd D VDD_TANK cap_cmim w=18u l=18u  ; 0.49 pF, with about 1.53 pF of devices and drawn wiring on D the tank centres at 1.95 GHz with Ld of 3.3 nH

* DAMPING RESISTOR
xrd D VDD_TANK VSS rsil w=2u l=70u b=0  ; 248 ohm, Rp near 110 ohm in high gain with the loss of Ld and the device loads

.ends tank
