# Bias settling after power-up

The figures here are from the tran bench at tt on 2026-12-24 (schematic). The bench first put the tone at 900 ns. The core current was then still rising by about 1 % every 50 ns, because the M1 gate feed (15.7 kohm) charges Cb and the gate capacitance of M1 with a time constant near 150 ns, after a start-up of about 100 ns.

The tone now starts at 1.5 us and the mode change comes at 1.6 us. Between 1.4 and 1.5 us the supply current moves by less than 0.03 %. The tran measurement fails when the supply current moves by more than 1 % across its idle window.

The core current was first read in Ld. Rd lies across Ld, so it carries about 1.6 % of the DC and the reading was low by that much. The bench now reads the current in Ls.

## Start-up from a slow supply

The startup bench ramps the supply from 0 V over 10 us, once with the reference ramping beside it and once with the reference arriving 5 us after the supply is up, and reads the core current in Ls over the last 0.5 us of a 20 us record. Row startup takes the lesser of the two cases. On 2026-12-24, `make corners` (schematic) read:

| Corner | Reference on time | Reference late |
|---|---|---|
| tt | 6.18 mA | 6.18 mA |
| ss_hot | 5.97 mA | 5.97 mA |
| ss_hot_rhigh | 6.13 mA | 6.13 mA |
| ss_cold | 5.66 mA | 5.66 mA |
| ff_cold | 6.34 mA | 6.34 mA |

Both cases end at the operating point, because every current of the bias now comes from the reference through mirrors and no block holds itself up. A copy of the bench at tt with the late reference left at zero ended with 22 uA in the core, so the bench tells a dead bias from a live one.
