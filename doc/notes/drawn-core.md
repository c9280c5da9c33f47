# Drawn core: tank low after extraction, and layout slips

The core is drawn by layout/lna_core.py from the kit's PCells, in one cell of 327 by 176 um (57,552 um2). Its sizes are read by instance name from the block files, so the drawing follows the schematic. Extraction is capacitance only.

## Tank centre and gain step after extraction

The first extracted run moved the step out of its window. `make corners` on 2026-12-24 on the extracted core, with the schematic's Cd of 0.67 pF and R_LG of 42.4 ohm, read a least step of 7.32 dB at ss_hot_rhigh against 8 dB, and S21 in high gain peaked at 1.86 GHz at tt instead of 1.95 GHz.

### Cause

- D carries 166 fF of wiring in the extracted netlist against the 50 fF that the schematic estimated. About 80 fF of it is Metal1 coupling between the drain and source columns inside the 116 fingers of M2, which comes with the PCell's finger layout. The extracted fingers also carry more drain junction than the schematic form of one device.
- With about 0.2 pF more on D, the tank centred low, so high-gain S21 fell at 2.1 GHz while low-gain S21, with its lower Q, hardly moved. The step at 2.1 GHz fell by 1.3 dB at ss_hot_rhigh.

### Fix

- Cd cut from 21 by 21 um to 18 by 18 um (0.49 pF). Sides of 17, 17.5, 18 and 18.5 um gave least steps of 8.16, 8.26, 8.34 and 8.20 dB at ss_hot_rhigh (sp bench, extracted, no mismatch).
- R_LG shortened from 23 um to 21.5 um (about 39.8 ohm), which raises the step by 0.36 to 0.40 dB at the corners run. The step then runs from 8.71 dB at ss_hot_rhigh to 11.40 dB at ss_cold, so both edges of the window keep 0.6 dB or more.
- The layout keeps the right edge of Cd on the VDD bar whatever its size. A smaller Cd first left 161 Via4 cuts outside its Metal5 plate (M5.c1), because the via array had been placed for the old size.

## Supply pins and decoupling

The core has three supply pins and two ground pins, each labelled on metal at the cell edge.

| Pin | Metal and place | Carries |
|---|---|---|
| VDD | TopMetal2 rail along the top | the pMOS mirror, the mode inverters (on a Metal4 riser) and xcvdd (on a TopMetal2 strap up the left edge) |
| VDD_BUF | TopMetal2 at the left edge, above the control pins | the drain of M3, on a 10 um TopMetal2 line from the drain bus, and xcbuf_left and xcbuf_centre, on a TopMetal2 line to the right of it |
| VDD_TANK | TopMetal2 at the right edge, between Cg2 and Cbias and over the lower output plate | Rd, the band-40 resistor xrlg_band, the hold resistor xrhold, the band short xmshort and the N-well of the gain switch |
| VSS | Metal4, at the bottom beside Cb and at the right end of the sink bus | one net, joined through the cell on wide Metal2 |

- Each decoupling capacitor is drawn in pMOS PCells of two fingers, in rows with the gate strap below and the channel band and N-well tie above, so a changed w, l or ng of xcvdd, xcbuf_left or xcbuf_centre only changes the number of units and rows (an odd finger count stops the script).
- xcvdd (41 units of 20 um fingers) stands above Cb, left of the bias corridor, in two rows of up to 22 units, with xrvdd right of the short bottom row, returned to the ground trunk. Its bands are stacked to TopMetal2 and reach the VDD rail on a 6 um TopMetal2 strap up the left edge.
- The follower's decoupling is two instances of one capacitor, both under MIM plates whose bottom plates are on VSS. xcbuf_left (64 units of 20 um fingers) stands under Cbias in three rows of up to 22 units, and xcbuf_centre (10 units of 36 um fingers) in one row under Cg2. Their bands are stacked to Metal3 only, under the plates, and join a Metal3 riser at x 181 to 184 left of the rows, which takes VDD_BUF from the drain-bus column on a TopMetal2 line at y 118 to 124. The gate straps join on Metal1 at x 185, and xrbuf stands right of the row under Cg2, returned to the substrate ring. The gate poly of xcbuf_centre, fed from one end, adds about 5 ohm in series with that row's 8.8 pF (sheet resistance of about 7 ohm per square taken as an estimate, 36 squares, a third of it seen along the finger, 20 fingers in parallel), which damps it further; capacitance-only extraction does not show it.
- `signoff run signoff/lna_core.toml` passed with the first drawing of the supply pins (DRC clean, LVS matching 35 devices and 10 ports, S21 in high gain of at least 14.50 dB on the extracted core), and in the `.ci/run` of 93a574a with the drawing as it is now: LVS matching 43 devices and 10 ports, S21 in high gain of 15.51, 14.40 and 15.76 dB at tt, ss_cold and ff_cold.
- The two VSS pins were joined only through the 1 um tie ring before. A Metal2 and Metal3 corridor now runs from the ground trunk past the bias devices to the sink bus, so either pin can carry the whole ground current.

## Second band

The band capacitor, its switch and the band select are drawn in the floor plan of the single-band core.

- xcband (24.5 by 24.5 um) takes the place of Cd right of the D riser, at x 150.5 to 175 and y 27 to 51.5. Its top plate hangs on the D riser by TopVia2, so D gains no wire of its own for it. The VDD_BUF stack on the drain bus of M3 now stops at x 148.5, clear of the plate.
- xmband (34 fingers of 5 um) stands under the plate. Its drain band is stacked from Metal2 to Metal5 over the whole device, 17 um by 2.25 um straight into the bottom plate, and its source band joins the ground bar of the reference mirror on Metal2 beside it. A tie strip above the device is on the same band.
- xrhold stands between the plate and the VDD_TANK riser, its plate end on a Metal5 stub and its other end on the riser.
- Rd moved from x 156 to x 166, beside the D riser, so D reaches the heads of Rd and R_LG through two small stacks on the TopMetal2 line instead of one stack 15 um wide. D lost wiring with this.
- xmshort stands directly above xmsw in the switch's N-well, with lg_return on the two bands between them joined on Metal2, and its VDD_TANK band on the N-well tie. The pair moved down by 5 um to make room. xrlg_band stands above the pair, fed from lg_return by a Metal3 riser at x 149 to 152 and returned to the VDD_TANK riser on Metal2, so lg_return runs nowhere near D.
- The band select stands right of the mode buffer above the M2 gate level, the nMOS on the level's tie and the pMOS in an N-well of their own fed from the VDD riser. EN_B drops from its Metal4 line at x 136.3. BAND_HI enters on Metal4 above ENABLE and bridges the VDD riser on Metal5. BAND_LO reaches the gate strap of xmband on Metal4 past the reference riser, and BAND_LO_B the gate strap of xmshort on Metal3 through a gap in the lg_return bar.
- `signoff run signoff/lna_core.toml` passed with this drawing (DRC clean, LVS matching with 12 ports), and `make rules` read no LU.b, spacing or antenna violation, on 2026-12-25.
- The EN_B riser at x 136.3 is drawn apart from the sink's pull-down, because the band select taps it. A planted fault that drops the pull-down must keep the riser, or LVS no longer matches.

### Area

The cell is 327 by 176 um (57,552 um2), 17.4 % less than the 338 by 206.1 um (69,662 um2) that the second band was first drawn in.

- The left column holds Cb and, above it, xcvdd in two rows, with a TopMetal2 strap up the left edge to the VDD rail. The top strip holds the mirror bank alone. Its Metal3 plates reach the rail through stacks between the Metal5 joins and the top tie, and the mode inverters' Metal4 riser ends in a stack of its own there.
- Cbias stands on Cg2 at x 186 to 261, its bottom plate joined to Cg2's on Metal5. B4 reaches its top plate on TopMetal1 over the sink. Both bottom plates are on VSS, and the follower's decoupling stands under them, xcbuf_centre under Cg2 and xcbuf_left under Cbias, with their bands on Metal3 and below. The kit deck has no rule against devices under a MIM plate.
- Cout1 and Cout2 stack in the right-hand column from x 264, joined on Metal5 and on TopMetal1. The follower reaches the lower plate on a 5 um Metal4 line under Cg2 from the source bus of M3, and the sink takes the upper plate on Metal5. The sink stands directly above Cbias and the output column, and the mirror bank right above the sink.
- The wiring of D, G1 and band_plate is as it was. In the extracted netlist of `signoff run signoff/lna_core.toml`, D carries 173.4 fF of wiring (79.0 fF to M2's middle node, 45.7 fF to VSS, 25.2 fF to the follower), G1 130.7 fF (91.8 fF of it to VSS) and band_plate 55.4 fF, against 173.4, 131.2 and 55.5 fF in the larger cell. G1 sees 0.4 fF more to VSS and 0.6 fF less to VDD_BUF, whose decoupling no longer stands next to Cb.
- `signoff run signoff/lna_core.toml` passed with this drawing (DRC clean, LVS matching 70 devices and 12 ports, the planted tie_strip_short fault caught), and `make rules` read no LU.b, spacing or antenna violation, on 2026-12-25. The sp figures of the extracted core moved by 0.01 dB at most.

The table gives the sp figures of `signoff sim signoff/lna.toml sp --corner tt,ss_cold,ff_cold --samples 0` on the extracted core in both cells, with Lg of 6.7 nH, Rd of 213 ohm and R_LG of 31.6 ohm as first drawn. Lg, Rd and R_LG were set after this comparison (note on the second band).

| Figure (tt / ss_cold / ff_cold) | 338 by 206.1 um | 327 by 176 um |
|---|---|---|
| s21_hg_min_db | 14.01 / 13.03 / 14.54 | 14.01 / 13.03 / 14.54 |
| step_min_db | 9.77 / 10.40 / 10.23 | 9.78 / 10.40 / 10.24 |
| s21_hg_b40_min_db | 13.57 / 12.27 / 13.67 | 13.58 / 12.27 / 13.68 |
| s11_hg_b40_max_db | -6.99 / -7.78 / -7.04 | -6.99 / -7.79 / -7.04 |

## Current density

DC current over the allowed density, in the worst part of each path, by hand from the drawn widths and the via counts of the script. The allowed values are the kit's DC figures at its reference temperature: Metal1 1 mA/um (SG13G2 Process Specification, section 2.15), Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per TopVia2. The figures other than Metal1 were taken from the kit's technology LEF for the standard cells, because the table of the Process Specification could not be read on this machine (no PDF reader).

| Path | DC current | Worst metal | Ratio | Worst via | Ratio |
|---|---|---|---|---|---|
| D | 6.2 mA | drain bus of M2 beside the riser (Metal2 1.6 um and Metal3 2.4 um) | 0.78 | one Via1 on each of 58 drain columns | 0.27 |
| S | 6.2 mA | Metal1 source stripe of M1, 0.16 um for two fingers | 0.67 | one Via1 on each of 59 source columns | 0.27 |
| VDD | 0.65 mA | Metal1 stripe of a mirror unit | under 0.05 | Via1 of a mirror unit | under 0.05 |
| VDD_BUF | 5.4 mA | Metal1 drain stripe of M3 | 0.48 | one Via1 on each of 70 drain columns | 0.19 |
| Follower to sink | 5.4 mA | Metal4 line from the source bus under Cg2 and its Metal5 end into Cout1, 5 um | 0.54 | Via4 at the end of that line, 120 cuts | 0.11 |
| VSS | 6.1 mA | Metal2 bars from the trunk to the corridor (14 um), all current on the bottom pin | 0.22 | one Via1 on each of 92 source columns of M4 (two halves of 46) | 0.15 |

- VSS carries the sink (5.4 mA), the sink diode and the mirror branches (0.7 mA). The core current leaves through S. With only the right VSS pin bonded, the worst is the sink bus (Metal2 to Metal4, 2.7 um each) at 0.35, and the Metal1 source stripes of M4 read 0.38 in either case.
- The sink bus was broken at x 284.9 to 287 um, where the diode connection and the B4 riser crossed it on Metal2 and Metal3, and 1.7 mA ran in 0.94 um of Metal1 (ratio 1.8). The diode now joins its gate strap on Metal1 beyond its last finger, and B4 rises to the mirror on Metal5, so the bus runs unbroken on Metal2 to Metal4.
- Both VSS pins were widened (12.4 um at the bottom, 6.4 um at the right) so a bond on either sees no more than 0.5.
- The follower current enters the sink's strip under the right half of M4, so half of it, 2.7 mA, runs under the diode to the left half. The strip is Metal3 to Metal5 there, 1.6 um each (0.28); Metal5 alone would read 0.84.
- The bank's Metal3 plates reach the VDD rail through stacks 7.5 um high over each plate, and the mode inverters through their 3 um Metal4 riser and a stack of 90 Via4 cuts. Both read under 0.05.
- VDD_BUF runs from its pin on a TopMetal2 line 6 um wide (0.06) to the 10 um column on the drain bus. The line to the follower's decoupling carries no DC current.
- Contacts have no figure in the kit's technology LEF and were not checked.

## Gate strap of M1

Capacitance-only extraction hides the resistance of the strap that joins the 116 gates of M1. It was a Metal1 bar 0.26 um wide and 64 um long, fed from its left end only, which is about 27 ohm end to end (Metal1 about 0.11 ohm per square). A line fed from one end looks like a third of that to the devices along it, 9 ohm in series with the gate, worth about half a dB of noise figure.

- The bar is now 2 um wide (3.4 ohm end to end between its feeds, 61 um) and is fed from both ends. Fed from both ends through no resistance it would look like a twelfth, 0.28 ohm.
- The right end is fed on TopMetal1 over the S bus, 3 um wide and 58 um long (0.018 ohm per square, 0.35 ohm). With that feed the devices see 0.36 ohm, from a numerical solution of the loaded line.
- The Metal2 of the S bus no longer covers the strap (S drops from its band to Metal3), so the wider strap added 20 fF to G1 (110 to 129 fF, 9 fF of it to S) in `signoff extract signoff/lna_core.toml lna_core`. The least S21 in high gain of `signoff run signoff/lna_core.toml` went from 14.50 to 14.42 dB (extracted, 2026-12-24). Extraction cannot show the gain in noise figure, since it holds no wire resistance.

## Antennas

signoff runs no antenna rules, so `make rules` runs the kit's antenna deck (SG13G2 Layout Rules, section 7.1) on the core on one thread through measure/antenna.py, which fails on any violation and on a report that is missing, unreadable, of another cell or left from an earlier run. It takes about 8 s.

- Before, the gates of the GAIN_HI inverter (xmn1, xmp1) hung on the 104 um Metal4 line from the pin with a cumulative ratio of 906 against 200 (Ant.b on Metal4 and every layer above).
- Every gate driven from a pin has a protection diode on its net. On D it is the drain diffusion of M2 and on IBIAS the drain of xmreference, which the kit's deck counts as diodes. GAIN_HI has no diffusion of its own in the core, so it carries xantenna_gain, an off nMOS (w=1u, l=0.13u) with its gate, source and bulk on VSS and its drain on GAIN_HI. It is in the schematic too, and the deck reports no violation.
- The first cut put a kit dantenna (0.78 by 0.78 um) on each of the three nets. With them the startup bench stalled at 85 C: at ss_hot the ramp stopped near 0.87 us, when D and GAIN_HI passed about 93 mV (three thermal voltages), and the late reference aborted with "Timestep too small" at 15.01 us as IBIAS rose; neither ended on the schematic or the extracted core, and CI would have timed out. Runs on copies of the deck with one model card changed at a time found the darea part of dantenna to blame, and removing its transit time (700 ns), its breakdown or its series resistance each let the run end; options of ngspice (trap, a maximum step, rshunt, gmin, abstol, reltol, chgtol, trtol, maxord) did not. The kit's public issue tracker reports the same darea model stalling transients at raised temperature ("Simulation problem with diode model and elevated temperatures"). The diodes that stand in now are a MOS drain, whose junction is the PSP model's. With them the startup bench ends in seconds at all five corners on the schematic (`signoff sim signoff/lna.toml startup --corner ss_hot,ss_hot_rhigh,ss_cold,tt,ff_cold --schematic`, 2026-12-24).
- On the schematic the first-cut dantennas moved the sp figures at tt by at most 0.002 dB (s21_hg_2g_db 16.946 to 16.944, s11_hg_max_db -13.417 to -13.419), and with the protection as it is now they read 16.946 dB and -13.417 dB again (`signoff sim signoff/lna.toml sp --corner tt --schematic --samples 0`, 2026-12-24).

## Ties around the cascode

M1 and M2 have substrate tie strips on all four sides: one 2.8 um below M1, one on each side 0.4 um from their active, and one between M2 and M3. M3 moved up by 0.9 um to make room for the last, whose active had lain 0.74 um from that of M2 before.

- The side strips break where the M2 gate strap crosses them, and the strip between M2 and M3 runs under the D bus, so it is wired to VSS through the side strips, which reach the ground trunk on Metal2.
- The sink's tie is two strips, one above M4 and one from the sink diode to the ring. The planted fault tie_strip_short cuts the first to a tenth of its length. With M4 in two halves the middle of the left half is then 22.8 um from a tie, which `make rules` reports as LU.b (`python3 -m measure.rules` on the GDS of a patched copy, 2026-12-24). Before M4 was split, the same fault left 43 um, and the kit's DRC and LVS passed the faulted layout (checked on a patched copy with `signoff run signoff/lna_core.toml`); that run was not repeated after the split. Before, the fault cut the strip above M3, which the new strip between M2 and M3 now backs up.
- With the ties and the moved M3 the least S21 in high gain of `signoff run signoff/lna_core.toml` is 14.40 dB (extracted, 2026-12-24).

## Matching

Off dummy fingers stand at both ends of the sink diode and of both replica devices, so the end fingers of these small devices see the same neighbours as their inner ones (and the replica's fingers those of M1 and M2). Each dummy is one finger of the device's finger width with gate, drain and source on one net: VSS beside the diode (xmdiode_dummy1, xmdiode_dummy2), replica_source beside xm1replica and replica_middle beside xm2replica (xm1replica_dummy1 and so on). The replica's M2 stands 0.5 um higher than the core's M2, so that the gate straps of the dummies above the replica's M1 clear its own strap.

On the schematic the dummies left the sp figures at tt as they were (`signoff sim signoff/lna.toml sp --corner tt --schematic --samples 0`, 2026-12-24).

| Figure | Before | Diode dummies | Replica dummies too |
|---|---|---|---|
| s21_hg_2g_db | 16.944 | 16.944 | 16.944 |
| s11_hg_max_db | -13.419 | -13.419 | -13.419 |
| step_min_db | 9.0037 | 9.0037 | 9.0038 |
| step_max_db | 10.873 | 10.873 | 10.873 |
| k_hg_min | 8.3536 | 8.3536 | 8.3535 |

### Sink and mirror

- M4 is drawn as two halves of 90 fingers with the sink diode and its two dummies between them, so the diode sits at the middle of the device it mirrors into. B4 leaves the diode's drain on Metal1 beside its last finger and rises on Metal5 right of the second half, clear of the VSS bus.
- The pMOS mirror is four slots of four units in one N-well. The diode fills the middle slot; the replica and the buffer share the two slots either side of it, replica, buffer, buffer, replica upwards in the left slot and buffer, replica, replica, buffer in the right one, so the centroids of all three lie at the middle of the diode's slot in both directions and a linear gradient across the bank shifts none against the others. Each shared slot has one Metal3 drain strip per device; the two halves of the replica and of the buffer join across the diode's slot on Metal5, and the replica and the cascode level reach their Metal3 risers on Metal4 under the bank. The cascode level's source, a quarter of the others' size and only a bias for the M2 gate level, stands at the left end and is not in the common centroid.
- With both changes, DRC, LVS, `make rules` (LU.b, antenna) and `signoff run signoff/lna_core.toml` passed on 2026-12-24; its least S21 in high gain on the extracted core was 14.40 dB at ss_cold, as before.

## Power-down devices

The ENABLE buffer, the switches of the reference mirror and the mirror's pull-up stand in one row under the reference mirror, with the nMOS on the core's substrate tie and the pMOS in one new N-well. EN and EN_B cross the row on Metal3. The pull-downs of the replica and the M2 gate level sit beside their risers, on a small tie of their own, and the pull-down of B4 sits right of the B4 riser between the B4 bar and the sink's VSS bus. ENABLE enters on Metal4 above IBIAS and drops on Metal5. Every switch hangs on a bias node, never on G1, G2 or D.

- The script first read each size by instance name alone. ip/enable.spice reuses xmn1 to xmp2 of the mode buffer, so the mode buffer's second inverter was silently drawn at the ENABLE buffer's sizes (one finger of 1 and 2 um for two of 3 and 6 um). Each device is now also keyed by its block (gain_switch.xmn2, enable.xmn1), and a name that two blocks share can only be looked up with its block.
- Without their own tie the pull-downs of the replica and the level lay 16.7 um from a tie, inside LU.b but the furthest point of the cell. With the tie the worst point is back at 8.56 um.
- EN_B reaches the pull-down of B4 on a Metal4 line of about 280 um over the pMOS mirror bank, because a way under the output capacitors would cross the follower and RF_OUT. It crosses a 0.5 um strip of the gain switch's branch band, a few hundredths of a fF.
- IBIAS now reaches no gate. The mirror gates on the net reference are protected by the drain diffusions of the transmission gate and of its pull-down, and the via that joined the reference strap to the IBIAS band is gone.
- `signoff run signoff/lna_core.toml` passed with the drawing (DRC clean, LVS matching 57 devices and 11 ports, S21 in high gain of at least 15.49, 14.38 and 15.75 dB at tt, ss_cold and ff_cold on the extracted core), and `make rules` read no LU.b, spacing or antenna violation, on 2026-12-25.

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

## Builds at once

The `.ci/run` of 803d608 failed its three planted faults, because their GDS builds ran at once and the kit's PCell library preprocesses its via code into one fixed file in the temporary folder (via_stack_code_pre.py), which one build removed while another read it. The earlier runs had not collided. The GDS rule now gives each KLayout run a temporary folder of its own through TMPDIR, and three builds started together on 2026-12-25 all ended without an error.
