# Two-tone intercept on transistors

The two-tone bench drives the whole amplifier (pads, inductors and core) with two tones of equal available power at 2.00 and 2.05 GHz from a 50 ohm source into a 50 ohm load. Each run starts from the operating point, and the tones settle within the first 20 ns. The post reads the two common periods from 40 to 80 ns, with a 2.5 ps step and reltol 1e-5, and takes the phasors of both tones and of IM3 at 1.95 and 2.10 GHz. It fails when any of the four lines moves by more than 0.05 dB between the two periods, or when the tones differ by more than 0.1 dB.

The intercept is taken from each side as IIP3 = Pin + (Pfund - PIM3)/2. Pin is the available power of one tone, and Pfund is the output tone next to that IM3 line (2.00 GHz for the lower side, 2.05 GHz for the upper). The IM3 slope is the rise of each IM3 line in dB per dB of drive between the two levels of a mode, which is 3 for a pure cubic.

## Results

Transistor level, from the schematic with junction areas on every MOS and the estimated wire loads, made by
`signoff sim sweeps/twotone.toml twotone --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold -j 2 --out build/twotone/five` on 2026-12-24.
The slope is given on the row of the weaker level and holds between the two levels, lower side first.

| Corner | Mode | Level a tone | IIP3, lower IM3 | IIP3, upper IM3 | IM3 slope |
|---|---|---|---|---|---|
| tt | high gain | -35 dBm | -6.5 dBm | -6.8 dBm | 3.35, 3.36 |
| tt | high gain | -30 dBm | -7.4 dBm | -7.8 dBm | |
| tt | low gain | -25 dBm | +2.5 dBm | +2.7 dBm | 3.39, 3.44 |
| tt | low gain | -20 dBm | +1.5 dBm | +1.6 dBm | |
| ss_hot | high gain | -35 dBm | -8.2 dBm | -8.5 dBm | 3.43, 3.45 |
| ss_hot | high gain | -30 dBm | -9.4 dBm | -9.7 dBm | |
| ss_hot | low gain | -25 dBm | +0.7 dBm | +0.7 dBm | 3.43, 3.45 |
| ss_hot | low gain | -20 dBm | -0.5 dBm | -0.5 dBm | |
| ss_hot_rhigh | high gain | -35 dBm | -9.4 dBm | -9.7 dBm | 3.53, 3.54 |
| ss_hot_rhigh | high gain | -30 dBm | -10.8 dBm | -11.2 dBm | |
| ss_hot_rhigh | low gain | -25 dBm | -0.8 dBm | -0.9 dBm | 3.59, 3.60 |
| ss_hot_rhigh | low gain | -20 dBm | -2.4 dBm | -2.5 dBm | |
| ss_cold | high gain | -35 dBm | -8.7 dBm | -9.1 dBm | 3.26, 3.26 |
| ss_cold | high gain | -30 dBm | -9.5 dBm | -9.8 dBm | |
| ss_cold | low gain | -25 dBm | +0.6 dBm | +0.6 dBm | 3.12, 3.11 |
| ss_cold | low gain | -20 dBm | +0.2 dBm | +0.3 dBm | |
| ff_cold | high gain | -35 dBm | -6.0 dBm | -6.4 dBm | 3.09, 3.09 |
| ff_cold | high gain | -30 dBm | -6.3 dBm | -6.7 dBm | |
| ff_cold | low gain | -25 dBm | +3.1 dBm | +3.2 dBm | 3.17, 3.18 |
| ff_cold | low gain | -20 dBm | +2.6 dBm | +2.7 dBm | |

The high-gain intercept at -35 dBm a tone is -10 dBm or better from both sides at every corner, which keeps 2 dB on the -12 dBm row. The least is -9.74 dBm from the upper IM3 at ss_hot_rhigh, only 0.26 dB inside that target, so the buffer was left as it is. Every figure above comes from the buffer of 140 follower fingers over a sink of 22.5 times the 200 uA diode.

## On the extracted core

The same bench was run on the extracted layout of lna_core (Magic's flat netlist with wiring capacitance) on 2026-12-24, one corner or two at a time, with `signoff sim CONFIG twotone --corner CORNER --out build/twotone/RUN`. CONFIG held the bench entry of sweeps/twotone.toml with minutes = 90 added, which sweeps/twotone.toml now carries itself. Each ngspice run took 30 to 38 minutes, above signoff's default limit of 30 minutes a run. The columns give the lower and the upper IM3 side, and the schematic column is the worse side from the table above.

| Corner | Mode | Level a tone | IIP3, lower IM3 | IIP3, upper IM3 | IM3 slope | Schematic, worse side |
|---|---|---|---|---|---|---|
| tt | high gain | -35 dBm | -6.6 dBm | -7.1 dBm | 3.29, 3.29 | -6.8 dBm |
| tt | high gain | -30 dBm | -7.3 dBm | -7.8 dBm | | -7.8 dBm |
| tt | low gain | -25 dBm | +2.5 dBm | +2.5 dBm | 3.32, 3.34 | +2.5 dBm |
| tt | low gain | -20 dBm | +1.6 dBm | +1.6 dBm | | +1.5 dBm |
| ss_hot | high gain | -35 dBm | -8.2 dBm | -8.6 dBm | 3.35, 3.35 | -8.5 dBm |
| ss_hot | high gain | -30 dBm | -9.1 dBm | -9.6 dBm | | -9.7 dBm |
| ss_hot | low gain | -25 dBm | +0.8 dBm | +0.7 dBm | 3.35, 3.35 | +0.7 dBm |
| ss_hot | low gain | -20 dBm | -0.1 dBm | -0.2 dBm | | -0.5 dBm |
| ss_hot_rhigh | high gain | -35 dBm | -9.2 dBm | -9.7 dBm | 3.42, 3.42 | -9.7 dBm |
| ss_hot_rhigh | high gain | -30 dBm | -10.4 dBm | -10.9 dBm | | -11.2 dBm |
| ss_hot_rhigh | low gain | -25 dBm | -0.6 dBm | -0.8 dBm | 3.48, 3.48 | -0.9 dBm |
| ss_hot_rhigh | low gain | -20 dBm | -1.9 dBm | -2.1 dBm | | -2.5 dBm |
| ss_cold | high gain | -35 dBm | -8.9 dBm | -9.4 dBm | 3.21, 3.21 | -9.1 dBm |
| ss_cold | high gain | -30 dBm | -9.5 dBm | -10.0 dBm | | -9.8 dBm |
| ss_cold | low gain | -25 dBm | +0.2 dBm | +0.2 dBm | 3.05, 3.04 | +0.6 dBm |
| ss_cold | low gain | -20 dBm | 0.0 dBm | 0.0 dBm | | +0.2 dBm |
| ff_cold | high gain | -35 dBm | -6.3 dBm | -6.8 dBm | 3.08, 3.07 | -6.4 dBm |
| ff_cold | high gain | -30 dBm | -6.5 dBm | -7.0 dBm | | -6.7 dBm |
| ff_cold | low gain | -25 dBm | +2.7 dBm | +2.6 dBm | 3.11, 3.11 | +3.1 dBm |
| ff_cold | low gain | -20 dBm | +2.4 dBm | +2.3 dBm | | +2.6 dBm |

At -35 dBm a tone in high gain the worse side lies within 0.4 dB of the schematic at every corner, lower by 0.3 dB at tt and 0.4 dB at ff_cold. The least is still -9.72 dBm from the upper IM3 at ss_hot_rhigh, 0.28 dB inside the -10 dBm that keeps 2 dB on the -12 dBm row. The upper side reads 0.4 to 0.5 dB lower than the lower side in high gain, a little more than on the schematic.

## Reading the table

- IM3 rises by 3.1 to 3.6 dB per dB, never by 3, so neither level lies in the pure cubic range. Terms above the cubic add to the IM3, most of them from the buffer, which compresses first (see the note Buffer compression and the tone levels). The intercept therefore falls with drive, by 1.4 to 1.5 dB from -35 to -30 dBm at ss_hot_rhigh and by 0.3 dB at ff_cold. A cubic coefficient for the model must be fitted at -35 dBm a tone or lower in high gain.
- The upper side reads 0.3 to 0.4 dB lower in high gain. At -35 dBm the 2.05 GHz tone comes out 0.14 to 0.37 dB weaker than the 2.00 GHz tone, and the 2.10 GHz product is 0.33 to 0.66 dB stronger than the 1.95 GHz one. The worst side must be quoted.
- At tt the single-tone estimates of the tone bench (-7.2 dBm in high gain and +2.3 dBm in low gain) lie within 0.8 dB of these figures.

## Accuracy

- A one-off run at ss_hot_rhigh with the step halved to 1.25 ps and reltol 1e-6 moved every intercept by less than 0.006 dB and every slope by less than 0.001.
- A one-off run at tt in high gain at -35 dBm, 160 ns long, read every line in consecutive 20 ns periods from 20 ns on within 0.005 dB, and the supply current within 0.001 mA.
- On the schematic one corner takes about 40 s (four runs of 80 ns), and the five corners take 2 min 17 s with two at once. On the extracted core a corner takes 30 to 38 minutes, and `make twotone` runs the five at once.

## After the power-down

`make twotone` was run again on the extracted core at 7de2d9e on 2026-12-25, with the power-down switches drawn and the M1 gate feed at 10.5 kohm. It took 53 minutes for the five corners at once. The worse side at the weaker level reads -6.95 dBm at tt and -9.59 dBm at ss_hot_rhigh in high gain, and +2.51 dBm at tt and -0.70 dBm at ss_hot_rhigh in low gain. Each lies within 0.03 dB of the run before, and `make agreement` holds the model within 0.12 dB of it at every corner in both modes.
