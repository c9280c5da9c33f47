# Bias replica and its reference mirror

The cascoded replica sets the current of M1 and M2. It is four fingers of M1 over four fingers of M2, with a source resistor of 29 times the loss of Ls, fed with 200 uA from a pMOS mirror. The reference of 50 uA enters a long nMOS diode, whose one-to-four copy loads the pMOS diode. The same pMOS mirror feeds B4 with 200 uA and the M2 gate level with 50 uA.

| Branch | Current at tt |
|---|---|
| Reference diode | 50 uA |
| One-to-four copy, into the pMOS diode | 200 uA |
| Replica | 205 uA |
| B4, into the buffer's diode | 200 uA |
| M2 gate level | 50 uA |
| Bias in all | about 0.7 mA |

The figures come from `make op` with the replica current and the IBIAS pin voltage added, at the five corners on 2026-12-24 (schematic). The replica carries 198 to 213 uA over the five corners and the IBIAS pin sits at 0.48 V (ff_cold) to 0.60 V (ss_hot).

## Faults found on the way

- **Mirror Vds error.** A diode-connected reference mirrored into a one-finger replica ran at a different Vds from its copy, so the core current was off. For the first cut the reference entered the replica drain directly.
- **Replica-to-core offset.** A replica that was not a whole number of M1 fingers left an offset between its current density and the core's. M1 and M2 are 116 fingers of the replica's 6 um finger.
- **Zero-current state.** In the first cut the M2 gate level and the pMOS mirror held each other up, so both could rest at zero current, and a 30 kohm rhigh from VDD into the level removed that state. The pMOS mirror now takes its current from the reference, so no loop is left, and the rhigh is gone.
- **Mirror tolerance of B4.** A short pMOS mirror let the buffer current follow its drain voltage. The pMOS devices are 3 um long.
- **Gate feed at 85 C.** The first G1 feed fell below 10 kohm at res bcs and 85 C. It is 15.7 kohm.
- **Spread of a one-finger replica.** With one finger in the replica and one in its copy, a review run of 30 fixed-seed samples at tt gave a core current sigma of 0.40 mA and a supply current sigma of 0.71 mA, with one sample at 13.56 mA. The buffer current came through the same copy. More fingers on the same 50 uA would have cut the core current by the number of fingers. The replica is now four fingers at 200 uA from a one-to-four mirror of long devices, the copy is gone because the pMOS diode of that mirror does its work, and the buffer's diode grew from two fingers to eight at the same 25 uA a finger.
- **Reference mirror in weak inversion.** The first one-to-four mirror (W/L of 10 at 2 um) ran its diode at a Vgs of 0.38 V, while its output sat at 0.68 V, so it copied 8.7 % high. The core took 6.58 mA and the supply 13.06 mA at tt in `signoff sim signoff/lna.toml op --corner tt --schematic`. At a W/L of 2.5 and 4 um the diode sits at 0.54 V, and the replica takes 205 uA at tt and 213 uA at ff_cold, where the supply is highest.

## Spread under mismatch

`make mismatch` runs the tran bench with ten fixed-seed samples at tt. On 2026-12-24 (schematic) it read:

| Figure | Nominal | Ten samples | Sigma |
|---|---|---|---|
| Core current | 6.18 mA | 5.95 to 6.71 mA | 0.26 mA |
| Supply current | 12.32 mA | 11.69 to 12.80 mA | 0.44 mA |
| Tone gain, high gain | 17.13 dB | 16.90 to 17.29 dB | 0.12 dB |

Every sample stays under the 14 mA of the specification. The replica and the buffer's diode are still short devices, so they set most of the spread that is left. Row s21_hg_mismatch reads 16.34 to 16.75 dB over its ten samples at tt.

The tran bench of `make corners` on 2026-12-24 reads 5.66 mA (ss_cold) to 6.31 mA (ff_cold) of core current over the five corners (schematic).
