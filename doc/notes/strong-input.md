# Strong-input ratings

D sits at VDD through Ld and swings around it, so at strong inputs it rises well above the supply. No bias point keeps every terminal inside the device limits there, so the amplifier is rated instead. Per gain mode and corner, the rating is the highest input level at which every MOS of the core stays within its six terminal limits and no junction is forward-biased. The target of each mode is its own input 1 dB compression at the same corner.

## Limits

The sg13_lv model cards of the kit (sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp, and their RF forms, in the low-voltage MOS parameter library) set VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX to 1.6 V. Each of the six is checked as a magnitude at every time point.

A junction counts as forward-biased when its forward voltage passes 0.4 V at any instant. This covers the drain and source of every MOS against its body, and the n-well of every pMOS against the substrate. From the kit's junction model at 27 C, 0.4 V drives 1.6 nA through the drain of the gain switch (91 um2) and 0.35 nA through the drain of M4 (205 um2, the largest of the core), so the criterion marks the onset of conduction rather than harm. It does not follow temperature and is therefore cautious at -40 C. Where it sets the ss_cold rating in high gain, the junction carries 0.8 pA.

## Bench

The strong bench drives single 2 GHz tones from the 50 ohm source through the pads, stepped in available power, in high gain (GAIN_HI at VDD) and then in low gain (GAIN_HI at 0). High gain runs from -28 to -14 dBm and low gain from -18 to -4 dBm, 1 dB apart, each with two more levels 2 dB apart beyond. Each level starts from the operating point and runs 22 ns, and only the last four periods (20 to 22 ns, 5 ps steps, 100 points a period) are stored. A 60 ns copy at tt and ff_cold moved the worst peaks by under 1 mV at the levels next to each rating, and 2.5 ps steps moved the peak of D by under 1 mV at -10 dBm.

The post (measure/strong.py) reads the deck as run, finds every MOS inside lna_core with its four nodes, and takes the peaks of the six terminal voltages and of each junction's forward voltage from the stored node voltages. It finds the 20 MOS of the schematic core, or the 999 fingers of the extracted one, by itself, so a changed block needs no change to the bench. The channel and junction currents of the gain switch are stored too. The deck names no device for them, because Magic renumbers the devices at each extraction. Before the first level it runs the post with --probes, which finds every pMOS gated by the switch gate with its channel on the branch and lists its vectors for the save list. That is xmsw alone in the schematic and its 96 fingers in the extracted core, half of them drawn with drain and source exchanged. The model reports the currents in its own frame, with drain and source swapped when the drain rises above the source, and the post turns them back to the switch's frame, whose drain is the side on the branch, and sums the fingers. Since the band switch came in, the source of xmsw reaches VDD_TANK through the band-switched return rather than the well, so the frame is taken from the branch. The rating is the highest level of the ladder below which every level holds. The edge is the level at which the first limit is reached, interpolated linearly in dB between the rating and the next level.

## Ratings

From `signoff sim sweeps/strong.toml strong --corner tt,ss_cold,ff_cold --schematic -j 2 --out build/strong/final` on 2026-12-24 (schematic). The targets are from `signoff sim signoff/lna.toml compression --corner CORNER --out build/strong/comp_CORNER` for tt, ss_cold and ff_cold on 2026-12-24 (schematic).

| Corner | Mode | Rating | Edge | Target | Rating less target | Limit reached at the next level |
|---|---|---|---|---|---|---|
| tt | high gain | -19 dBm | -18.6 dBm | -19.4 dBm | +0.4 dB | D to ground, 1.629 V at -18 dBm |
| tt | low gain | -8 dBm | -7.4 dBm | -9.8 dBm | +1.8 dB | D to ground, 1.616 V at -7 dBm |
| ss_cold | high gain | -18 dBm | -17.2 dBm | -20.5 dBm | +2.5 dB | drain junction of xmsw, 0.410 V forward at -17 dBm |
| ss_cold | low gain | -4 dBm | -3.2 dBm | -10.3 dBm | +6.3 dB | source junction of M1, 0.467 V forward at -2 dBm |
| ff_cold | high gain | -22 dBm | -21.1 dBm | -18.3 dBm | -3.7 dB | D to ground, 1.604 V at -21 dBm |
| ff_cold | low gain | -10 dBm | -9.8 dBm | -8.7 dBm | -1.3 dB | D to ground, 1.625 V at -9 dBm |

D to ground is VDB of M2 and VGB of M3, the same node pair, and it is the largest terminal voltage at every level of both modes at all three corners. The post names M2 for it. Both ratings are met at tt and ss_cold and both are missed at ff_cold.

The compression sweep was placed for tt, but it runs from -44 to +2 dBm in 2 dB steps, so at ss_cold and ff_cold its two weakest levels are still flat and its gain falls smoothly through 1 dB. A quadratic through the three levels around each crossing moves the 1 dB point by 0.06 to 0.13 dB against the bench's linear reading, so the targets hold to about 0.15 dB.

## Gain switch in high gain

From the same run. The source of xmsw is tied to its well, so its source junction carries nothing at any level.

| Corner | Level | Channel, peak | Channel, mean | Drain junction, peak | Drain junction, mean | Branch above VDD | Branch, least |
|---|---|---|---|---|---|---|---|
| tt | -19 dBm (rating) | 40 uA | 5.2 uA | 0.86 nA | 0.12 nA | 0.369 V | 0.784 V |
| ss_cold | -18 dBm (rating) | 0.15 uA | 0.017 uA | 0.25 pA | 0.03 pA | 0.365 V | 0.678 V |
| ff_cold | -22 dBm (rating) | 1.9 uA | 0.27 uA | 0.014 pA | 0.002 pA | 0.243 V | 1.028 V |
| tt | -10 dBm | 4.69 mA | 0.90 mA | 3.05 uA | 0.27 uA | 0.689 V | 0.292 V |

The channel current is counted from the branch into VDD. Up to the rating the channel carries 40 uA peak at worst, against a signal current near 4 mA in the tank, and the drain junction stays under 0.4 V. The -10 dBm row agrees with the first-cut review's reading (0.69 V over the well, 0.9 mA mean in the channel), well past the rating.

## Misses at ff_cold

Both ratings at ff_cold fall short because D runs out of headroom against the substrate. D rests 25 mV below VDD, at 1.294 V, so it can swing only 0.31 V before it reaches 1.6 V. The buffer sets compression in both modes (see the note Buffer compression and the tone levels), and at the 1 dB points D peaks about 0.42 V above its rest level in high gain and 0.34 V in low gain. While the buffer sets compression, the rating and the target are both fixed by a swing at D, so their difference does not depend on the gain of either mode. A smaller R_LG or a larger switch would move the low-gain rating and its target up together, and would also widen the step, which already reaches 11.4 dB at ss_cold against its 12 dB row. The gain switch cannot mend the misses and was left unchanged.

One change was tried on a scratch copy, and its figures are from `signoff sim sweeps/strong.toml strong --corner ff_cold --schematic` and `signoff sim signoff/lna.toml compression --corner ff_cold` on that copy on 2026-12-24 (schematic). A follower of 210 fingers in place of 140 raised the gain from D to RF_OUT a little, and the high-gain edge moved to -20.9 dBm against a compression of -18.4 dBm. That closed 0.3 dB of the 2.8 dB gap, so the follower was left at 140 fingers. The follower's gain from D is 0.63 today. To clip at 0.31 V of swing on D it would need about 0.85, which a follower whose body sits in the substrate does not reach, because its gain stays under gm/(gm + gmb) before any load.

What would close them lies outside the switch:

- a buffer with more gain from D to RF_OUT, so that D swings less when the output clips
- M2 and M3 in a body that is not the substrate
- a limiter on D, which needs its own review

Until then the datasheet states the ratings, with -22 dBm in high gain and -10 dBm in low gain as the worst of the three corners on the schematic, and -21 dBm and -10 dBm on the extracted core (section below). The receiver must select low gain before the high-gain rating is passed.

At ss_cold the high-gain rating is set by the drain junction of the gain switch rather than by D, but it lies 2.5 dB above its target, so no change is needed there either.

## On the extracted core

The same bench was run on the extracted layout of lna_core (Magic's flat netlist with wiring capacitance, 999 MOS fingers) by `signoff sim sweeps/strong.toml strong --corner tt --out build/strong/dev_extracted` and `signoff sim sweeps/strong.toml strong --corner ss_cold,ff_cold -j 2 --out build/strong/cold` on 2026-12-24 (extracted layout). These are the corners and the command of `make strong`, split in two runs. The targets are the schematic compression points of the table above, since the compression sweep was not run on the extracted core.

| Corner | Mode | Rating | Edge | Target | Rating less target | Limit reached at the next level |
|---|---|---|---|---|---|---|
| tt | high gain | -18 dBm | -17.8 dBm | -19.4 dBm | +1.4 dB | D to ground, 1.638 V at -17 dBm |
| tt | low gain | -7 dBm | -6.6 dBm | -9.8 dBm | +2.8 dB | D to ground, 1.623 V at -6 dBm |
| ss_cold | high gain | -17 dBm | -16.5 dBm | -20.5 dBm | +3.5 dB | drain junction of xmsw, 0.424 V forward at -16 dBm |
| ss_cold | low gain | -4 dBm | -2.4 dBm | -10.3 dBm | +6.3 dB | source junction of M1, 0.419 V forward at -2 dBm |
| ff_cold | high gain | -21 dBm | -20.5 dBm | -18.3 dBm | -2.7 dB | D to ground, 1.617 V at -20 dBm |
| ff_cold | low gain | -10 dBm | -9.0 dBm | -8.7 dBm | -1.3 dB | D to ground, 1.600 V at -9 dBm |

The post names the fingers by Magic's numbers. D to ground is the gate of an M3 finger against the substrate, the drain junction of xmsw is the branch side of a switch finger, and the source junction of M1 is the S side of an M1 finger, so every limit is the one that the schematic reaches at the same corner and mode. Every rating is 1 dB higher than on the schematic, except the low-gain ratings at ss_cold and ff_cold, which are unchanged, and the edges move up by 0.6 to 0.8 dB. Both ratings at ff_cold still miss their targets, by 2.7 dB in high gain and 1.3 dB in low gain, so the section Misses at ff_cold stands. At tt the high-gain edge also reaches the switch's drain junction, at 0.421 V forward at -17 dBm, just after D to ground.

The gain switch at each rating, summed over its 96 fingers:

| Corner | Level | Channel, peak | Channel, mean | Drain junction, peak | Drain junction, mean | Branch above VDD | Branch, least |
|---|---|---|---|---|---|---|---|
| tt | -18 dBm (rating) | 52 uA | 6.7 uA | 1.0 nA | 0.14 nA | 0.377 V | 0.780 V |
| ss_cold | -17 dBm (rating) | 0.23 uA | 0.026 uA | 0.35 pA | 0.04 pA | 0.377 V | 0.669 V |
| ff_cold | -21 dBm (rating) | 3.1 uA | 0.42 uA | 0.018 pA | 0.003 pA | 0.254 V | 1.018 V |

The extracted core takes about 68 s a level, so a corner takes 38 min on one thread (2304 s at tt) and the two cold corners took 44 min with two at once. The records take about 380 MB a corner, because every node of the flat netlist is stored. The bench allows 90 minutes a run.

## After the power-down

`signoff sim sweeps/strong.toml strong --corner ff_cold --out build/strong/ff_cold` on 2026-12-25 (extracted core at 7de2d9e) ran the bench again with the power-down switches drawn, the NAND mode driver and the M1 gate feed at 10.5 kohm, all held on by ENABLE. The post found 1,250 MOS fingers, the new switches among them, and none of them reaches a limit first. The targets are from `signoff sim signoff/lna.toml compression --corner ff_cold --schematic` on the same day, which moved from -18.3 to -17.8 dBm in high gain and from -8.7 to -8.4 dBm in low gain since 2026-12-24.

| Mode | Rating | Edge | Target | Rating less target | Limit reached at the next level |
|---|---|---|---|---|---|
| high gain | -21 dBm | -20.4 dBm | -17.8 dBm | -3.2 dB | D to ground, 1.613 V at -20 dBm |
| low gain | -9 dBm | -8.9 dBm | -8.4 dBm | -0.6 dB | D to ground, 1.630 V at -8 dBm |

The low-gain rating rose by 1 dB and its edge by 0.1 dB, and the high-gain edge by 0.1 dB, but both still miss for the reason in the section Misses at ff_cold. The gain switch at the high-gain rating carries 2.8 uA of peak channel current, and its branch rises 0.251 V over VDD. The run took 63 minutes on one thread with other runs on the machine. A first attempt timed out at 90 minutes with 31 of its 34 levels done, while CI, `make twotone` and `make compression` shared the machine.

## Band 40

`make strong-b40` (sweeps/strong_b40.toml) runs the same deck at ff_cold with BAND_HI high and the tone at 2.35 GHz, on the extracted core at 0ca824b (2026-12-25). The post found 1,391 MOS fingers, the band switch and the band short among them.

| Mode | Rating | Edge | Limit reached at the next level |
|---|---|---|---|
| high gain | -19 dBm | -18.5 dBm | follower gate (D) to ground, 1.617 V at -18 dBm |
| low gain | -8 dBm | -7.0 dBm | follower gate (D) to ground, 1.600 V at -7 dBm |

- The open band switch comes next. Its plate rests at VDD_TANK and rides on D through the band capacitor, so it reads 1.56 V against VSS at -19 dBm and 1.59 V at -18 dBm. Its gate sits below the plate, so the channel stays off, and the plate's junction stays reverse-biased by 1.06 V or more.
- The gain switch's branch rises 0.256 V over VDD at the rating, with 2.6 uA of peak channel current over its 96 fingers.
- The band-1 rating at ff_cold was not run again after Lg and Ld changed for the second band.

The run reached the bench's limit of 90 minutes with 32 of its 34 records written, on a machine shared with five other runs, so signoff stopped it and the post never ran. The last two low-gain levels (-2 and 0 dBm) are missing. The table comes from the post's own functions (level_result and rating of measure/strong.py) run on the 32 records, and both ratings have a failing level below the missing ones, so the missing levels cannot change them. The band switch's plate reads 1.55 V at the low-gain rating and passes 1.6 V at -6 dBm, one level after the follower.

## Run time

On the schematic the bench takes 52 to 57 s a corner on one thread (34 levels of 22 ns), and the three corners take 2 min 1 s with two at once. The records take about 15 MB a corner. On the extracted core `make strong` runs the three corners at once, about 45 minutes.
