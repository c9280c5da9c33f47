# Drawn core: tank low after extraction, and layout slips

The core is drawn by layout/lna_core.py from the kit's PCells, in one cell of 338 by 186 um. Its sizes are read by instance name from the block files, so the drawing follows the schematic. Extraction is capacitance only.

## Tank centre and gain step after extraction

The first extracted run moved the step out of its window. `make corners` on 2026-12-24 on the extracted core, with the schematic's Cd of 0.67 pF and R_LG of 42.4 ohm, read a least step of 7.32 dB at ss_hot_rhigh against 8 dB, and S21 in high gain peaked at 1.86 GHz at tt instead of 1.95 GHz.

### Cause

- D carries 166 fF of wiring in the extracted netlist against the 50 fF that the schematic estimated. About 80 fF of it is Metal1 coupling between the drain and source columns inside the 116 fingers of M2, which comes with the PCell's finger layout. The extracted fingers also carry more drain junction than the schematic form of one device.
- With about 0.2 pF more on D, the tank centred low, so high-gain S21 fell at 2.1 GHz while low-gain S21, with its lower Q, hardly moved. The step at 2.1 GHz fell by 1.3 dB at ss_hot_rhigh.

### Fix

- Cd cut from 21 by 21 um to 18 by 18 um (0.49 pF). Sides of 17, 17.5, 18 and 18.5 um gave least steps of 8.16, 8.26, 8.34 and 8.20 dB at ss_hot_rhigh (sp bench, extracted, no mismatch).
- R_LG shortened from 23 um to 21.5 um (about 39.8 ohm), which raises the step by 0.36 to 0.40 dB at the corners run. The step then runs from 8.71 dB at ss_hot_rhigh to 11.40 dB at ss_cold, so both edges of the window keep 0.6 dB or more.
- The layout keeps the right edge of Cd on the VDD bar whatever its size. A smaller Cd first left 161 Via4 cuts outside its Metal5 plate (M5.c1), because the via array had been placed for the old size.

## Layout slips found by DRC and LVS

| Check | Cause | Fix |
|---|---|---|
| M2.c1, V1.c1 | Via arrays ran past the end of their metal | Via arrays kept inside the metal span |
| M2.b | A band extension of the replica met the cascode_level pad | Only one band is extended |
| LU.a | N-well ties under only the VDD half of each pMOS column left P+ more than 20 um away | Full-width N-well ties, contacted in the VDD half only |
| Slt.c.M3 | Metal3 VDD plates 39 um wide need slits above 30 um | Each plate split in two, 1.2 um apart |
| V2.a, V2.b, M3.c1 | Two via arrays on different grids overlapped at the D riser | Arrays kept apart |
| TM1.a, TV2.c | The D riser stood on a band narrower than TopMetal1's minimum width | Riser moved beside M2 |
| LVS, open gates | Straps of neighbouring mirror devices stopped short of each other | Straps reach the neighbour's first gate |
| LVS, B4 shorted to VSS | A Via2 array under a VSS plate landed on the B4 pad | Gap left in the plate over the pad |
| LVS, GAIN_HI shorted to IBIAS | A Via3 array filled a whole trunk, not only its bus | Array confined to the bus |
| LVS, branch shorted to VDD | With a short R_LG, the Metal2 riser from its head crossed the Metal2 VDD bars of the switch | Riser moved to Metal3 |

The last one was found while planting the mis-sized R_LG fault, whose layout must stay clean in DRC and LVS so that only the gain step catches it.
