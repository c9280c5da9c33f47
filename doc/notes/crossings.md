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
