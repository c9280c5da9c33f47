# Crossings

The five locked corners pair each process with one temperature, supply and resistor corner. Three crossings put fast devices where the locked corners put slow ones. `make crossings` runs the sp, noise, tran and startup benches once at each, from sweeps/crossings.toml, outside CI. Where the plan names no cap or hbt choice, those of ff_cold are kept (cap bcs, hbt bcs), and the first crossing keeps its res wcs too.

| Crossing | Process | VDD | Temp | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | wcs, bcs, bcs |
| ff_hot_rhigh | ff | 1.32 V | 85 C | wcs, bcs, bcs |
| ff_cold_rlow | ff | 1.32 V | -40 C | bcs, bcs, bcs |

## Results

From `make crossings` on 2026-12-24 (schematic, no mismatch samples):

| Figure | Row | ff_hot_low | ff_hot_rhigh | ff_cold_rlow |
|---|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 16.26 dB | 16.61 dB | 15.45 dB |
| Gain step, least over the band | 8 dB or more | 8.09 dB | 8.08 dB | 10.76 dB |
| Gain step, greatest over the band | 12 dB or less | 9.25 dB | 9.40 dB | 11.65 dB |
| S11 in high gain, greatest | -8 dB or less | -13.2 dB | -13.8 dB | -15.3 dB |
| S11 in low gain, greatest | -8 dB or less | -13.8 dB | -13.5 dB | -14.5 dB |
| Rollett K in high gain, least | above 1 | 7.3 | 7.2 | 11.7 |
| Noise figure in high gain, greatest | 3.5 dB or less | 1.78 dB | 1.76 dB | 1.30 dB |
| Tone gain in high gain, from power-up | 12 dB or more | 17.2 dB | 17.8 dB | 15.8 dB |
| Core current after start-up | 5 mA or more | 6.40 mA | 6.67 mA | 6.20 mA |
| Supply current, idle | 14 mA at tt only | 12.90 mA | 14.45 mA | 13.14 mA |

Every row holds at the three crossings. The supply current is specified at tt and 1.2 V only, so its 14.45 mA at ff_hot_rhigh is recorded and judges nothing.

The gain step is the thin figure. It keeps 0.08 dB above its 8 dB floor at both hot fast crossings, where rsil is high and the tank's own loss is least, and 0.35 dB under its 12 dB ceiling at ff_cold_rlow. A review run of the first cut read 11.74 dB at the last. The spread of the step over all eight corners is 3.6 dB of the 4 dB window, so R_LG is left where it is. The drawn core moves the tank, so the step at these crossings must be read again on the extracted core.

## On the extracted core

From `make crossings` on 2026-12-24, on the extracted core with Cd of 0.49 pF and R_LG of 39.8 ohm (note on the drawn core), no mismatch samples:

| Figure | Row | ff_hot_low | ff_hot_rhigh | ff_cold_rlow |
|---|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 15.67 dB | 16.07 dB | 14.72 dB |
| Gain step, least over the band | 8 dB or more | 8.33 dB | 8.35 dB | 11.03 dB |
| Gain step, greatest over the band | 12 dB or less | 9.20 dB | 9.34 dB | 11.76 dB |
| S11 in high gain, greatest | -8 dB or less | -10.3 dB | -10.6 dB | -12.0 dB |
| S11 in low gain, greatest | -8 dB or less | -15.9 dB | -15.8 dB | -17.0 dB |
| Rollett K in high gain, least | above 1 | 6.9 | 6.8 | 10.7 |
| Noise figure in high gain, greatest | 3.5 dB or less | 1.92 dB | 1.90 dB | 1.39 dB |
| Tone gain in high gain, from power-up | 12 dB or more | 16.2 dB | 16.8 dB | 15.1 dB |
| Core current after start-up | 5 mA or more | 6.40 mA | 6.67 mA | 6.20 mA |
| Supply current, idle | 14 mA at tt only | 12.90 mA | 14.45 mA | 13.14 mA |

Every row still holds. The step keeps 0.33 dB above its floor at the hot crossings and 0.24 dB under its ceiling at ff_cold_rlow.

## With the second band

The command of `make crossings` with `-j 1`, run on 2026-12-25 on the extracted core at 0ca824b (Lg 5.4 nH, Ld 2.8 nH, Rd 195 ohm, R_LG 29 ohm, the band capacitor switched), no mismatch samples. The sp, noise and tran benches now read band 40 too.

| Figure | Row | ff_hot_low | ff_hot_rhigh | ff_cold_rlow |
|---|---|---|---|---|
| S21 in high gain, least over 1.8 to 2.1 GHz | 12 dB or more | 14.30 dB | 14.75 dB | 13.36 dB |
| Gain step, least, 1.8 to 2.1 GHz | 8 dB or more | 8.89 dB | 9.02 dB | 11.35 dB |
| Gain step, greatest, 1.8 to 2.1 GHz | 12 dB or less | 9.83 dB | 10.09 dB | 12.07 dB, missed |
| S11 in high gain, greatest, 1.8 to 2.1 GHz | -8 dB or less | -10.3 dB | -10.2 dB | -12.1 dB |
| S11 in low gain, greatest, 1.8 to 2.1 GHz | -8 dB or less | -10.4 dB | -10.3 dB | -10.9 dB |
| Noise figure in high gain, greatest, 1.8 to 2.1 GHz | 3.5 dB or less | 1.88 dB | 1.84 dB | 1.37 dB |
| S21 in high gain, least over 2.3 to 2.4 GHz | 12 dB or more | 14.20 dB | 14.74 dB | 12.76 dB |
| Gain step, 2.3 to 2.4 GHz | 8 to 12 dB | 9.10 to 9.27 dB | 9.19 to 9.40 dB | 11.33 to 11.47 dB |
| S11 in high gain, greatest, 2.3 to 2.4 GHz | -8 dB or less | -9.8 dB | -10.1 dB | -11.9 dB |
| S11 in low gain, greatest, 2.3 to 2.4 GHz | -8 dB or less | -14.6 dB | -15.1 dB | -16.9 dB |
| Rollett K in high gain, least, band 1 and band 40 | above 1 | 9.5, 6.9 | 9.3, 6.8 | 15.1, 11.6 |
| Noise figure in high gain, greatest, 2.3 to 2.4 GHz | 3.5 dB or less | 2.05 dB | 2.02 dB | 1.53 dB |
| Tone gain in high gain at 2 GHz and at 2.35 GHz | 12 dB or more | 15.0, 14.2 dB | 15.6, 14.8 dB | 13.8, 12.8 dB |
| Core current after start-up | 5 mA or more | 6.41 mA | 6.67 mA | 6.20 mA |
| Supply current, idle | 14 mA at tt only | 12.94 mA | 14.49 mA | 13.18 mA |

The band-1 step at ff_cold_rlow reads 12.07 dB, 0.07 dB over its ceiling. It read 11.76 dB there before the second band. The crossing pairs res bcs with the cold fast devices, so rsil is low and R_LG shunts hardest, and the lower Ld raised the high-gain Q at the band's lower edge. The locked corners keep 0.49 dB under the ceiling at ff_cold, and the crossings judge nothing in CI, so the miss is recorded here and R_LG is left where it is, since a longer R_LG would take the same amount from the floor at ss_hot_rhigh, where 0.50 dB is left. Every band-40 figure holds at the three crossings.
