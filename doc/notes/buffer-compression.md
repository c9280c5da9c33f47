# Buffer compression and the tone levels

## Compression sweep

`make compression`, run on 2026-12-24 on the schematic, drives single 2 GHz tones from -44 to +2 dBm available, 2 dB apart, in both modes at tt (schematic). It reads:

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
