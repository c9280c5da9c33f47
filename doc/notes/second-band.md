# Second band

BAND_HI high moves the tank from 1.8 to 2.1 GHz to 2.3 to 2.4 GHz (LTE band 40). The input network already spans both bands, so only the tank and the low-gain branch change with the band.

## Tank

D carries about 1.5 pF of devices and drawn wiring, which with Ld of 3.3 nH leaves no room for 2.35 GHz. We lowered Ld to 2.8 nH, took out the fixed Cd, and let band 40 run on the capacitance D already has. Band 1 adds xcband, 0.9 pF of cap_cmim from D to band_plate, which xmband, a 170 um nMOS, returns to VSS.

- xmband is near 5 ohm at ss_hot, a switched Q near 20 at 2 GHz. Off, it adds about 0.1 pF in series with the plate, and that counts in the band-40 tuning.
- Off, the plate rests at VDD_TANK through xrhold (about 48 kohm), so the drain junction stays reverse-biased while D swings. With the switch on, xrhold draws 25 uA at 1.2 V.
- The band driver is a NOR of BAND_HI and EN_B and two inverters, so power-down opens the switch and xrhold draws nothing.

The loaded Q rises with band 40, so the step grows there for the same low-gain branch. The branch is 29 ohm of rsil, the gain switch and a 6.8 ohm resistor on the VDD_TANK side that xmshort, a second 480 um pMOS, shorts in band 1. A short next to D would load D in high gain, so it sits behind the open gain switch. With one R_LG for both bands the band-40 step reached 11.77 dB at ss_cold on the schematic, 0.23 dB inside its window.

## Budget on the schematic

Before drawing we ran the sp, noise and package benches on the schematic at ss_hot_rhigh, ss_cold and ff_cold, the rsil extremes and the fast corner, with 0 to 0.4 pF added on D for the layout (`signoff sim signoff/lna.toml sp noise package --schematic` on copies with the capacitor added, 2026-12-25).

| Added on D | Step, band 1 | Step, band 40 | S21 least, band 1 / band 40 | mu in band 40, ff_cold |
|---|---|---|---|---|
| none | 8.21 to 11.39 dB | 7.88 to 10.58 dB | 13.45 / 12.81 dB | 1.004 at 2.86 GHz |
| 0.2 pF | 8.54 to 11.36 dB | 8.86 to 11.06 dB | 14.10 / 13.47 dB | 1.033 |
| 0.3 pF, band capacitor 0.83 pF | 8.50 to 11.38 dB | 9.20 to 11.11 dB | 14.08 / 13.56 dB | 1.03 |

The band-40 tank moves with the layout's capacitance on D and nothing is left to trim it, so the final values were set on the extracted core.

## On the extracted core

The first drawing read S11 in high gain of -6.7 to -7.8 dB over band 40 (tt, ss_hot_rhigh, ss_cold and ff_cold), against -10.2 to -11.5 dB on the schematic. The extracted input network resonates about 0.25 GHz lower than the schematic's, near 1.85 GHz, and with the tank at 2.27 GHz the feedback through the cascode lifts S11 at the upper edge. A smaller Lg centres the match between the bands. Lowering Ld instead cost gain and did little for S11.

| Lg, Ld | S11 high gain, band 1 / band 40 | S11 low gain, band 1 | S21 least, band 1 / band 40 | mu in band 40, ff_cold |
|---|---|---|---|---|
| 6.7 nH, 2.8 nH (first drawing) | -12.0 / -6.7 dB | -16.9 dB | 13.03 / 12.27 dB | |
| 5.7 nH, 2.8 nH | -12.7 / -9.3 dB | -11.6 dB | 13.31 / 12.82 dB | |
| 5.2 nH, 2.8 nH | -10.9 / -11.0 dB | -9.9 dB | 13.36 / 13.04 dB | 1.014 at 2.66 GHz |
| 5.2 nH, 2.7 nH | -10.5 / -10.9 dB | | 13.08 / 12.95 dB | 1.002 at 2.69 GHz |

In band 40 the package bench put mu within 1.4 % of 1 at ff_cold, where |S22| is 0.83 and S12 is -29.6 dB near 2.66 GHz. The schematic does not show the dip. Cutting Rd from 213 to 195 ohm raised mu to 1.026 for 0.44 dB of band-40 gain at ss_cold, and R_LG went from 31.6 to 29 ohm to centre the step again. With Lg of 5.2 nH, S11 in low gain over band 1 read -9.9 dB, outside the specification's stretch goal of -10 dB, so Lg went to 5.4 nH, which puts every S11 of both bands at -10.2 dB or less. These runs were `signoff sim signoff/lna.toml sp package` on the extracted core at ss_hot_rhigh, ss_cold and ff_cold or at the five corners, with the inductors and resistors varied on copies of the project (2026-12-25).

## Result

The CI run of 0ca824b (`.ci/run` on a fresh clone, 2026-12-25, extracted core) met every row of both bands at every corner. The worst are S21 in high gain of 12.98 dB in band 1 and 12.55 dB in band 40 (ss_cold), a step of 8.50 to 11.51 dB in band 1 and 9.22 to 11.09 dB in band 40, S11 of -10.5 dB at most, a noise figure of 2.14 dB at most (ss_hot, band 40) and mu of 1.026 (ff_cold, band 40). The README gives both bands side by side.

- The band-1 step keeps 0.50 dB of margin at ss_hot_rhigh and 0.49 dB at ff_cold, against a goal of 0.5 dB each way. Band 40 keeps 0.91 dB.
- Lowering Ld cost gain. S21 in high gain at 2 GHz and tt fell from 16.1 to 14.8 dB, and the least over band 1 from 14.4 to 13.0 dB (ss_cold).
- The extracted mu dip in band 40 stays the thinnest margin of the design.
