# Reference tolerance and supply rejection

## Reference current

The reference is specified at 50 uA within 10 %. The IBIAS diode feeds a one-to-four mirror, and the replica, the buffer's diode and the M2 gate level all copy it, so every current of the IP follows the reference one to one to first order. At tt the supply takes about 246 times the reference (12.33 mA at 50 uA). The simulated slope is a little below one to one: 10 % more reference gives 9.3 % more core current and 8.0 % more in the rest of the IP.

The sp, noise, startup and tran benches take the reference from a parameter iref (50u by default), so a row can move it with `at = {iref = ...}`. The startup bench also prints idd_ma, the supply current averaged over the last 0.5 us of the ramp with the reference on time, with the sign of the tran bench. It agrees with the tran bench within 0.01 mA and takes seconds instead of two minutes.

| Figure | Corner | 45 uA | 50 uA | 55 uA | Limit |
|---|---|---|---|---|---|
| Supply current, idle | tt | 11.25 mA | 12.33 mA | 13.39 mA | 14 mA or less |
| S21 in high gain, least over the band | ss_hot | 15.08 dB | 15.47 dB | | 12 dB or more |
| S21 in high gain, least over the band | ss_cold | 14.19 dB | 14.58 dB | | 12 dB or more |
| Noise figure in high gain, greatest over the band | ss_hot | 1.83 dB | 1.78 dB | | 3.5 dB or less |
| Noise figure in high gain, greatest over the band | ss_cold | 1.29 dB | 1.24 dB | | 3.5 dB or less |
| Core current after start-up | ss_hot | 5.41 mA | 5.97 mA | | 5 mA or more |
| Core current after start-up | ss_cold | 5.13 mA | 5.66 mA | | 5 mA or more |

These are the rows idd_iref_high, s21_hg_iref_low, nf_hg_iref_low and startup_iref_low, all met on the schematic. The schematic figures come from `signoff sim signoff/lna.toml sp noise startup --corner ss_hot,ss_cold --schematic --samples 0 --at iref=45u,50u` and `signoff sim signoff/lna.toml startup --corner tt,ss_hot,ss_cold --schematic --samples 0`, run on 2026-12-24 on the schematic. The tran bench at 55 uA (`signoff sim signoff/lna.toml tran --corner tt --schematic --samples 0 --at iref=55u`) reads 13.39 mA of supply current, the same as the startup bench. At 50 uA the sp, noise and startup benches read exactly as before the parameter was added (tt), and the tran bench reads 12.32 mA and 16.95 dB of tone gain, as before.

On the extracted core, from `signoff sim signoff/lna.toml sp noise --corner ss_hot,ss_cold --samples 0 --at iref=45u,50u` and `signoff sim signoff/lna.toml startup --corner ss_hot,ss_hot_rhigh,ss_cold,tt,ff_cold --samples 0` on 2026-12-24 (drawing of a46282b):

| Figure | Corner | 45 uA | 50 uA | 55 uA | Limit |
|---|---|---|---|---|---|
| Supply current, idle | tt | 11.25 mA | 12.33 mA | 13.39 mA | 14 mA or less |
| S21 in high gain, least over the band | ss_hot | 14.56 dB | 14.94 dB | | 12 dB or more |
| S21 in high gain, least over the band | ss_cold | 14.00 dB | 14.40 dB | | 12 dB or more |
| Noise figure in high gain, greatest over the band | ss_hot | 2.08 dB | 2.00 dB | | 3.5 dB or less |
| Noise figure in high gain, greatest over the band | ss_cold | 1.44 dB | 1.38 dB | | 3.5 dB or less |
| Core current after start-up | ss_hot | 5.41 mA | 5.97 mA | | 5 mA or more |
| Core current after start-up | ss_cold | 5.13 mA | 5.66 mA | | 5 mA or more |

All four rows are met on the extracted core too. The currents are those of the schematic to the digits shown, since extraction adds only capacitance. With the kit's dantennas of the first cut, the startup bench did not end at ss_hot and ss_hot_rhigh (note on the drawn core), so these startup figures are the first from the extracted core at those corners.

The supply current is the thinner side at tt. Interpolating between 55 uA and 60 uA (14.45 mA, `--at iref=40u,60u` on the same day) puts the 14 mA limit at a reference of about 58 uA. The slow corners hold S21 with more than 2 dB to spare, since S21 moves by only about 0.4 dB for 10 % of current, and the noise figure by 0.05 dB. The core current at ss_cold is the real margin. It is 5.13 mA at 45 uA (one-to-one scaling of the 5.66 mA at 50 uA gives 5.09 mA), and it crosses 5 mA at about 43.8 uA. A review read 14.45 mA at 60 uA at tt and 4.60 mA at ss_cold with 40 uA on the extracted core, and the schematic reads 14.45 mA and 4.60 mA, so a reference outside its tolerance breaks both rows within a few uA.

## Supply rejection

The supply bench puts the packaged LNA on a board with both RF ports in 50 ohm, the source quiet, and the board's VDD (Ld and the VDD_TANK wire) quiet because the board decouples it. It drives 1 V of AC ripple at the board end of the die's VDD wire, of the VDD_BUF wire, and of both at once, which is what the chip's shared rail does. It prints the ripple at RF_OUT over the ripple at the pin.

| Corner | VDD, high gain | VDD_BUF, high gain | Both, high gain | VDD, low gain | VDD_BUF, low gain | Both, low gain |
|---|---|---|---|---|---|---|
| tt | -5.8 dB | -6.9 dB | -0.4 dB | -20.3 dB | -20.6 dB | -14.7 dB |
| ss_hot | -6.1 dB | -7.3 dB | -0.7 dB | -20.4 dB | -21.3 dB | -15.1 dB |
| ss_hot_rhigh | -4.9 dB | -6.4 dB | +0.4 dB | -17.6 dB | -18.9 dB | -12.4 dB |
| ss_cold | -8.1 dB | -8.9 dB | -2.5 dB | -24.6 dB | -24.9 dB | -19.1 dB |
| ff_cold | -5.7 dB | -6.6 dB | -0.2 dB | -20.5 dB | -20.5 dB | -14.6 dB |

The figures are at 2 GHz, from `signoff sim signoff/lna.toml supply --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --schematic --samples 0` on 2026-12-24 (schematic). At 10 MHz both pins together read -54 to -62 dB. The goal of -10 dB is met in low gain at every corner and missed in high gain at every corner, by 7.5 to 10.4 dB. The two rows are stretch rows and gate nothing.

With an ideal supply and every supply pin on one VDD, a scratch copy of the sp bench with 1 V of ripple on VDD reads -1.1 dB in high gain at tt on today's schematic (the review read -2.4 dB). There the ripple reaches D directly through Ld, which the package bench removes by placing Ld on the board's VDD.

### On the extracted core

From `signoff sim signoff/lna.toml package supply --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --samples 0 -j 8` on 2026-12-24, on the extracted core as drawn with its decoupling (run again on the drawing of a46282b, same figures to the digits shown):

| Corner | VDD, high gain | VDD_BUF, high gain | Both, high gain | VDD, low gain | VDD_BUF, low gain | Both, low gain |
|---|---|---|---|---|---|---|
| tt | +0.1 dB | -6.1 dB | +3.6 dB | -12.7 dB | -19.8 dB | -9.6 dB |
| ss_hot | -0.2 dB | -6.7 dB | +3.2 dB | -12.5 dB | -20.4 dB | -9.6 dB |
| ss_hot_rhigh | +0.8 dB | -5.7 dB | +4.1 dB | -10.3 dB | -18.0 dB | -7.3 dB |
| ss_cold | -1.6 dB | -7.8 dB | +1.8 dB | -16.2 dB | -22.6 dB | -12.9 dB |
| ff_cold | +0.1 dB | -5.6 dB | +3.7 dB | -13.4 dB | -19.5 dB | -10.0 dB |

The extracted core rejects ripple 3 to 5 dB worse than the schematic (at tt, both pins: +3.6 against 0.0 dB in high gain, -9.6 against -14.6 dB in low gain, the schematic from the same command with --schematic that day). Low gain, met on the schematic, now misses the goal at tt, ss_hot and ss_hot_rhigh as well, and both rows stand in signoff/pending.

We looked for the wiring that adds this by deleting coupling capacitors from a copy of the extracted netlist at tt and running the supply deck again (not committed). With every wiring capacitor removed the extracted core reads +0.6 dB and -13.4 dB, so 3 dB of the loss is wiring. Of that, 1.9 dB in high gain and 2.2 dB in low gain is one capacitor, 91 fF from G1 to VSS, which is mostly the Metal5 bottom plate of Cb over the substrate. The die's VSS bounces with the decoupling's return current (below), and this plate puts the bounce on the gate of M1. Moving the same 91 fF to G instead, as a Cb turned over would, read +3.7 dB, no better, because G is as much a part of the input loop as G1. Removing the 162 fF from VDD to B4 or the 48 fF from D to VSS moved the figures by 0.1 dB or less. A plate under Cb tied to S would move that capacitance to the source of M1, which sits on Ls and the board's ground. In the same netlist copy, the 91 fF moved to S and 200 fF added from S to VSS for the plate itself read +2.0 dB in high gain and -11.2 dB in low gain at tt: 1.6 dB better, which would still leave low gain near -9 dB at ss_hot_rhigh, and it adds 91 fF to Cgs, which moves the match. It was not drawn. The means that meets the goal remains a quieter die ground (below).

### Which path dominates

We found the paths by editing copies of the supply deck at tt (not committed), in high gain with both pins driven:

| Variant | Die VDD | Die VDD_BUF | Die VSS | D | RF_OUT |
|---|---|---|---|---|---|
| As drawn | -3.7 dB | -2.3 dB | -2.1 dB | +4.9 dB | -0.4 dB |
| Pad diodes removed | | | | | -1.1 dB |
| Bias on a quiet supply | | | | | -0.5 dB |
| Mode inverters on a quiet supply | | | | | -0.1 dB |
| Decoupling repeated 2, 4 and 8 times | | | | | -0.5, -0.6, -0.6 dB |
| No decoupling | +0.4 dB | +0.9 dB | -21.3 dB | -4.9 dB | -8.9 dB |
| Die ground wire of 0.25, 0.125, 0.0625 nH | | | | | -2.8, -6.4, -11.5 dB |
| Ideal die ground (diagnosis only) | | | | | -19.6 dB |
| Decoupling returned on its own 0.5 nH, 0.1 ohm wire | -3.5 dB | -3.7 dB | -25.3 dB | -9.4 dB | -13.5 dB |
| The same with four times the decoupling | | | | | -13.0 dB |

None of the three expected paths dominates. The bias moves the result by 0.1 dB and the pad diodes by 0.7 dB. The dominant path is the die's ground. The decoupling current of both capacitors returns through the one 0.5 nH VSS wire, and above the loop's series resonance (near 0.65 GHz by hand with both pins driven) the wires divide the ripple by their inductance, so the die's VSS moves by about two thirds of the pin ripple (-2.1 dB at 2 GHz). The die's VSS is the bulk of M1, M2 and M3 and the source of M4, while Ls, Ld, the source and the load sit on the board's ground and VDD. The bounce therefore pushes current into D, where the tank is resonant near 2 GHz, and D swings at +4.9 dB of the pin ripple. In low gain the tank's lower resistance cuts that swing by the gain step, so low gain meets the goal.

The follower's drain is the second path. With no decoupling, the die's VDD_BUF follows the pin (+0.9 dB) and RF_OUT reads -9.7 dB, 10.6 dB below the die's VDD_BUF, so the follower alone would just miss the goal without some filtering of VDD_BUF.

The decoupling's size is not the lever, since four or eight times the capacitance leaves the high-gain figure within 0.2 dB. What meets the goal is a quieter ground under the decoupling. Returning both capacitors on a VSS bond wire of their own (0.5 nH and 0.1 ohm, with the RF devices' VSS on the other wire) read -13.5 dB at tt, -13.3 dB at ss_hot_rhigh and -12.6 dB at ff_cold. A die ground of 0.0625 nH (eight wires in parallel, or a down-bond) read -11.5, -11.4 and -11.1 dB at the same corners. The table above was run with the first-cut decoupling (40 pF and about 1.15 ohm on each supply).

### With the decoupling as sized on the package bench

The decoupling was then set by the package bench to 20 pF on VDD and 40 pF on VDD_BUF, with more damping (note on the package). With it the high-gain figure barely moves. Both pins together read 0.0 dB at tt, -0.4 dB at ss_hot, +0.7 dB at ss_hot_rhigh, -2.1 dB at ss_cold and +0.2 dB at ff_cold, and low gain -12.3 to -18.9 dB (`signoff sim signoff/lna.toml supply --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --schematic --samples 0`, 2026-12-24, schematic).

We then tried a separate ground for the decoupling on the package bench and the supply bench together, from scratch copies of the netlist and of benches/package.spice with a fifth bond wire of 0.5 nH and 0.1 ohm (not committed, 2026-12-24, schematic, five corners):

| Variant | Supply rejection, high gain, both pins | Least mu above 0.5 GHz | S11, high gain | S21, high gain |
|---|---|---|---|---|
| As built, one VSS wire | -2.1 to +0.7 dB | 1.17 (ff_cold) | -13.4 dB at worst | 14.4 to 16.2 dB |
| Both capacitors on their own ground wire | -12.2 to -15.5 dB | 1.04 (ss_hot, at 10 GHz, the sweep's edge) | -9.3 dB at worst | 15.3 to 17.5 dB |
| Only the VDD capacitor on its own ground wire | -2.8 to -5.2 dB | 0.92 (ff_cold, 2.49 GHz), unstable | -13.7 dB at worst | 14.3 to 16.1 dB |

A decoupling ground of its own meets the goal, but the die's VSS then has no path to a quiet supply at RF. The sink's current bounces it, the bounce reaches the input through the bulk of M1, and S21 rises by about 1.2 dB while S11 loses 4 dB and mu falls to 1.04 at the edge of the sweep. We keep the single VSS wire, because stability and match are rows and supply rejection is a goal. The high-gain goal therefore stays unmet and is listed in signoff/pending. A board that gives the die a ground of 0.0625 nH or less (a down-bond or many wires) meets it.
