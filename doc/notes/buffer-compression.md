# Buffer compression and the tone levels

## Compression sweep on the schematic

`make compression`, run on 2026-12-24 on the schematic before the retune of Cd and R_LG, drove single 2 GHz tones of 40 ns from -44 to +2 dBm available, 2 dB apart, in both modes at tt (schematic). The post then drew a straight line between the two levels around the 1 dB point. It read:

| Mode | Small-signal gain | Input 1 dB compression |
|---|---|---|
| High gain | 17.10 dB | -19.3 dBm |
| Low gain | 6.66 dB | -9.6 dBm |

Both modes compress at about -3 dBm out. A one-off probe of D and the follower source in the tone bench at tt on 2026-12-24 (schematic) showed D linear within 0.03 dB at 60 mV of EMF in high gain, while the gain from D to RF_OUT fell by 0.6 dB. The buffer sets compression in both modes.

The tone bench places its levels 16, 11 and 6 dB below each mode's compression point (EMF peaks of 10.8, 19.3 and 34.3 mV in high gain, 33.0, 58.8 and 104.5 mV in low gain).

## Cubic coefficient moves with level

The tone bench requires the cubic coefficients of its two level pairs to agree within 10 %. They don't:

The attempts ran the tone bench at tt on 2026-12-24, on the schematic.

| Attempt | Change | Spread, high gain | Spread, low gain |
|---|---|---|---|
| 1 | levels 15, 10 and 5 dB below compression | 22.7 % | 25.4 % |
| 2 | levels 16, 11 and 6 dB below compression | 16.3 % | 18.6 % |
| 3 | attempt 2's levels with M4 widened from 180 to 220 fingers (about 6.5 mA in the buffer), a one-off run | 9.3 % | 14.7 % |

The follower runs out of current on the negative half of the output swing, so it compresses like a clipper rather than like a cubic. With 5 dB between levels, a fifth-order term that is a tenth of the cubic at the low pair grows to a third at the high pair, which gives the 16 to 25 % measured. Attempt 3 lowered the spread only because the same levels then lie further below the new compression point, and it costs 1.1 mA more. The spread stays listed in signoff/pending.

The intercept estimates of attempt 2 are -7.2 dBm in high gain and +2.3 dBm in low gain at tt. They carry the uncertainty of the spread, about 0.7 dB. The model must take its cubic coefficient knowing this, and the transistor two-tone check will show which level's coefficient predicts the intermodulation.

## Fix: fit levels where IM3 rises 3 dB per dB

The tone bench and the model bench now place their levels by the two-tone runs rather than by compression, at -35, -32.5 and -30 dBm available in high gain and -25, -22.5 and -20 dBm in low gain. The cubic is fitted through the outer two levels, and the middle one is compared with the fit, as its miss over the compression that the fit predicts there. At the upper level the single tone still lies 11 dB below the input 1 dB compression in high gain and 10.5 dB below it in low gain (compression sweep on the extracted core below), so the fifth-order terms stay small.

- `signoff sim signoff/lna.toml tone --corner tt --out build/tone` on 2026-12-24 (extracted core) reads a miss of 0.73 % in high gain and 0.90 % in low gain, against the bench's own limit of 10 %. Its intercept estimates are -6.94 dBm and +2.39 dBm.
- The model bench of `signoff run signoff/lna.toml` on 2026-12-24 (extracted core) reads 0.19 to 1.67 % over the five corners and both modes.

## Compression sweep on the extracted core

On the extracted core a 20 ns tone on a 2.5 ps step takes about 115 s, so the 48 records of 40 ns would take over three hours. We shortened the sweep as follows:

- Each level runs 10 ns from the operating point, and the DFT takes the four whole periods from 8 to 10 ns.
- The levels are 3 dB apart, 16 a mode from -44 to +1 dBm available.
- The deck saves only the EMF and RF_OUT.

With levels 3 or 4 dB apart a straight line can read the 1 dB point about 0.5 dB early, because the loss of gain bends sharply there (0.36, 0.76 and 1.51 dB at -22, -20 and -18 dBm in the old high-gain records). The post therefore fits a quadratic through the two levels around the crossing and the neighbour nearer to it. Thinned to 4 dB steps, the old records moved against the quadratic on all their levels by at most 0.18 dB with the quadratic and by 0.55 dB with the straight line. The post also fails any level whose gain moves by more than 0.05 dB between the first and the last of the four periods. Deep in compression the bias still drifts, by up to 0.03 dB over those periods at +1 dBm on the extracted core, which the limit lets pass. Near the 1 dB points the drift is under 0.008 dB.

The short sweep was checked against 40 ns records 2 dB apart on the schematic of today (Cd of 0.49 pF, R_LG of 39.8 ohm), both read by the new post, with `signoff sim CONFIG compression --corner tt --schematic` and the old deck beside it. CONFIG held the compression bench entry of signoff/lna.toml with the post's start at 8e-9. A probe of 40 ns at -20 and -8 dBm read the mean gain from 8 to 10 ns within 0.007 dB of the last period before 40 ns in both modes, except in high gain at -8 dBm, 8 dB into compression, where it was 0.04 dB high.

| Sweep, schematic at tt | High gain, small signal | High gain, input 1 dB compression | Low gain, small signal | Low gain, input 1 dB compression |
|---|---|---|---|---|
| 10 ns, 3 dB apart | 16.95 dB | -18.82 dBm | 6.37 dB | -9.52 dBm |
| 40 ns, 2 dB apart | 16.95 dB | -18.82 dBm | 6.37 dB | -9.46 dBm |
| 40 ns, 2 dB apart, straight line | 16.95 dB | -18.94 dBm | 6.37 dB | -9.54 dBm |

On the extracted core the short sweep ran once at tt, with `signoff sim CONFIG compression --corner tt` and the same CONFIG, on 2026-12-24 (extracted layout). It took 33 min 39 s on one thread with other runs sharing the machine, about 63 s a level. It reads:

| Mode | Small-signal gain | Input 1 dB compression |
|---|---|---|
| High gain | 16.23 dB | -18.97 dBm |
| Low gain | 5.79 dB | -9.54 dBm |

After the repairs of the drawn core (note on the drawn core), `make compression` ran again on 2026-12-25 on the extracted core at tt, with the bench's time-out raised from 30 to 60 minutes. It took 51 min 42 s on one thread while a two-core `.ci/run` and `make twotone` shared the machine, so the time-out is now 90 minutes. It reads:

| Mode | Small-signal gain | Input 1 dB compression |
|---|---|---|
| High gain | 16.14 dB | -18.90 dBm |
| Low gain | 5.72 dB | -9.47 dBm |

The datasheet gives the figures of this run. The comparison below is of the run of 2026-12-24.

The extracted core compresses 0.15 dB lower in high gain than the schematic of today and at nearly the same input in low gain, although its gain is 0.7 and 0.6 dB lower. At tt the strong-input ratings on the extracted core (-18 and -7 dBm) stay above these points by 1.0 and 2.5 dB.
