# Gain short and tank low in the band

The first cut fell well short of the 17.5 dB target for S21 in high gain at tt.

## Cause

The first-cut figures below come from the sp and operating-point runs of the first cut at tt on the schematic, which were not kept.

- The transconductance of the input stage was near 48 mS, well below the 65 mS of the hand estimate. The PSP card of sg13_lv_nmos carries more gate capacitance than the estimate assumed, about 0.69 fF/um for Cgs with its overlap and 0.42 fF/um for Cgd at 0.13 um, so the Miller part of Cgd weighs more.
- The devices on D (the drains of M2 and the switch, the gate of M3 and the wire load) came to about 1.45 pF, so with the planned Ld of 2.5 nH and its Cd the tank centred at 1.81 GHz, not in the band centre.

## Fix

- M1 and M2 narrowed from 812 um to 696 um (116 fingers of 6 um). Cin falls faster than gm1, so Gm rises, and Lg stays at 6.7 nH with S11 near -15 dB.
- Ld raised to 3.3 nH and Cd cut to 0.67 pF, so the tank centres near 1.95 GHz with the device capacitance it already has.
- Rd raised to 248 ohm, because the higher Ld has more loss in parallel. Rp in high gain is near 110 ohm.
- R_LG set to 42.4 ohm, so that the step sits at 9.5 to 10.4 dB at tt.

After the fix, `make op` on 2026-12-24 reads gm1 of 83 mS, Cgs of 0.49 pF and Cgd of 0.29 pF at tt, which give Gm near 62 mS, and `make corners` on the same day reads S21 of 17.1 dB at 2 GHz and 16.5 dB at the band edge at tt. Both runs are of the schematic.

Cd and R_LG were changed again after the core was drawn, to 0.49 pF and 39.8 ohm (note on the drawn core).
