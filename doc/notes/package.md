# The LNA in its package

The package bench (benches/package.sp) puts the IP on a board through bond wires of 0.5 nH and 0.1 ohm on each of VDD, VDD_BUF, VDD_TANK and VSS, with the ESD pads on the die side. Ls returns to the board's ground on its own, and Ld and the VDD_TANK wire sit on the board's VDD, which the board decouples. Both 50 ohm ports are on the board. The post script reads the single-test factor mu of Edwards and Sinsky in both gain modes, S11 in both modes and S21 in high gain, and rows package_mu_hg, package_mu_lg, package_s11_hg, package_s11_lg and package_s21_hg hold them at every corner with the specification's limits.

All figures below are from the schematic, run on 2026-12-24. Nothing here has been run on an extracted core, because the drawn core does not yet have the VDD_BUF and VDD_TANK pins.

## Failure

With every supply of the core on one die VDD, 40 pF with about 1 ohm of decoupling on it and Ld on the board's VDD, high gain is not unconditionally stable. We ran this as a scratch copy of the package bench (not committed) with VDD_BUF and VDD_TANK tied to the die VDD at the core.

| Corner | Least mu above 0.5 GHz, high gain | Where | Low gain |
|---|---|---|---|
| tt | 0.875 | 2.24 GHz | 1.332 |
| ss_hot | 0.959 | 2.19 GHz | 1.391 |
| ss_hot_rhigh | 0.880 | 2.18 GHz | 1.371 |
| ss_cold | 1.035 | 2.27 GHz | 1.375 |
| ff_cold | 0.834 | 2.29 GHz | 1.278 |

The tank then returns partly through the board (Ld) and partly through the die's VDD wire (Rd, Cd and the gain switch), and the follower's drain current flows in that same wire. The wire's voltage carries the output back to D, which closes a loop near the tank's centre.

## Fix

- The follower's drain has its own pin, VDD_BUF, with its own on-die decoupling, so its current returns on the die and stays out of the tank's return.
- Rd, Cd and the gain switch return on VDD_TANK, which is bonded to the board's VDD beside Ld, so the whole tank returns to one AC node.
- The die VDD keeps the bias and the mode inverters, with its own damped decoupling.

Either pin alone is not enough. With today's decoupling and one pin tied back to the die VDD at the core (scratch runs, all five corners), the follower's pin alone leaves high gain at 1.017 at ff_cold (2.22 GHz), and the tank's pin alone gives 0.904 in high gain and 0.988 in low gain at ff_cold. Both pins together are now in the netlist.

## Decoupling

Each capacitor is a pMOS gate from its supply to a damping rsil to VSS.

| Instance | Device | Capacitance at tt | Damping | rsil at tt | Channel ESR at tt |
|---|---|---|---|---|---|
| xcvdd, xrvdd | sg13_lv_pmos w=1640u l=1u ng=82 | 20.2 pF | rsil w=10u l=2u | 2.30 ohm | 0.77 ohm |
| xcbuf_left, xcbuf_centre, xrbuf | sg13_lv_pmos l=1u, w=2560u ng=128 and w=720u ng=20 | 40.3 pF | rsil w=8u l=2u | 2.87 ohm | 0.41 ohm |

The sizes were set by sweeping both capacitors (20 to 40 pF on VDD, 30 to 60 pF on VDD_BUF) and both rsil widths (10 to 40 um, then 5 to 14 um) at all five corners on the package bench, from a scratch copy that rewrote ip/decoupling.spice for each point. The least mu above 0.5 GHz stayed between 1.09 and 1.17 over that grid. Less damping on VDD_BUF hurt most, because a supply resonance near 0.6 to 0.8 GHz then sets the least mu, so the follower's rsil was made narrower than the first cut. The first cut (40 pF and 1.15 ohm on each) read 1.123 at ff_cold. The chosen sizes read 1.170. More capacitance on VDD_BUF bought less than 0.01 in mu for 20 pF more, and on the die VDD 15 pF read 1.177 and 10 pF read 1.066 (at 1.95 GHz), so 20 pF keeps clear of that supply resonance.

The series resistances give the supply loops (bond wire on the supply and on VSS, about 1 nH in all) a Q near 2.8 on VDD and 1.6 on VDD_BUF by hand estimate, with the rsil and the wires' 0.2 ohm.

### Channel resistance

The quasi-static model puts the gate capacitance straight onto the source and drain, so the channel's distributed resistance never shows in a run. Contacted at both ends, the channel adds a twelfth of its end-to-end resistance in series. The decoupling bench takes that resistance from the model's channel conductance at zero drain voltage, and the estimates are in the table above (1.04 and 0.55 ohm at ss_hot, 0.58 and 0.30 ohm at ff_cold). The resistance grows with the square of L at fixed capacitance, so the channel is 1 um long. At 2 um the first-cut 40 pF read 1.49 ohm, more than its rsil. With each rsil raised by its channel estimate (scratch run, widths 7.5 and 7.05 um) the least mu above 0.5 GHz is 1.159 at ff_cold.

### Leakage and rsil at the corners

From `signoff sim sweeps/package.toml decoupling --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --schematic --samples 0 -j 2`: leakage is the DC supply current of the decoupling alone, and R and C are read at 2 GHz. The follower's capacitor was later drawn as two instances (20 um and 36 um fingers, same total width, see the note on the drawn core); the same run on 2026-12-24 read the figures below unchanged at this precision, and its channel ESR from 0.39 to 0.41 ohm at tt.

| Corner | Leakage, VDD plus VDD_BUF | rsil on VDD | rsil on VDD_BUF | C on VDD | C on VDD_BUF |
|---|---|---|---|---|---|
| tt | 0.41 uA | 2.30 ohm | 2.87 ohm | 20.2 pF | 40.3 pF |
| ss_hot | 0.11 uA | 2.48 ohm | 3.10 ohm | 19.4 pF | 38.8 pF |
| ss_hot_rhigh | 0.11 uA | 2.94 ohm | 3.68 ohm | 19.4 pF | 38.8 pF |
| ss_cold | 0.06 uA | 1.67 ohm | 2.08 ohm | 19.9 pF | 39.7 pF |
| ff_cold | 1.13 uA | 1.98 ohm | 2.47 ohm | 20.9 pF | 41.7 pF |

The 0.41 uA at tt counts against the power-down row's 1 uA for the whole IP. The first cut leaked 0.52 uA.

## Stability and match with the package

On the extracted core, from `signoff sim signoff/lna.toml package supply --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --samples 0 -j 8` on 2026-12-24 (the drawn core with the decoupling, the centred sink diode and the common-centroid mirror), run again on the drawing of a46282b with the same figures to the digits shown. CI runs the same rows on the extracted core.

| Corner | mu HG, least | mu HG above 0.5 GHz | mu LG, least | mu LG above 0.5 GHz | S11 HG | S11 LG | S21 HG |
|---|---|---|---|---|---|---|---|
| tt | 1.045 | 1.243 at 2.13 GHz | 1.045 | 1.215 at 4.28 GHz | -13.0 dB | -16.7 dB | 15.53 dB |
| ss_hot | 1.062 | 1.277 at 7.20 GHz | 1.062 | 1.290 at 4.52 GHz | -14.0 dB | -16.3 dB | 14.78 dB |
| ss_hot_rhigh | 1.062 | 1.286 at 7.19 GHz | 1.062 | 1.314 at 4.24 GHz | -13.3 dB | -16.6 dB | 15.63 dB |
| ss_cold | 1.042 | 1.280 at 7.19 GHz | 1.042 | 1.202 at 4.67 GHz | -14.1 dB | -16.1 dB | 14.38 dB |
| ff_cold | 1.033 | 1.155 at 2.23 GHz | 1.033 | 1.130 at 4.38 GHz | -12.5 dB | -17.4 dB | 15.94 dB |

All five package rows are met at every corner on the extracted core. The schematic, from `signoff sim signoff/lna.toml package --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --schematic --samples 0 -j 2` before the core was drawn again, read:

| Corner | mu HG, least | mu HG above 0.5 GHz | mu LG, least | mu LG above 0.5 GHz | S11 HG | S11 LG | S21 HG |
|---|---|---|---|---|---|---|---|
| tt | 1.046 | 1.252 at 2.18 GHz | 1.046 | 1.262 at 4.79 GHz | -14.7 dB | -12.0 dB | 15.59 dB |
| ss_hot | 1.063 | 1.288 at 8.59 GHz | 1.063 | 1.348 at 5.16 GHz | -13.8 dB | -11.3 dB | 15.47 dB |
| ss_hot_rhigh | 1.063 | 1.300 at 8.59 GHz | 1.063 | 1.377 at 4.71 GHz | -13.4 dB | -11.5 dB | 16.23 dB |
| ss_cold | 1.042 | 1.315 at 8.59 GHz | 1.042 | 1.257 at 5.27 GHz | -14.5 dB | -11.5 dB | 14.43 dB |
| ff_cold | 1.033 | 1.170 at 2.26 GHz | 1.033 | 1.173 at 4.86 GHz | -15.2 dB | -13.1 dB | 15.56 dB |

The least mu over 0.1 to 10 GHz always falls at 0.1 GHz. There both ports are almost lossless reflections (|S11| 0.995 and |S22| 0.968 at ff_cold), so mu tends to 1/|S22| whatever the design. This is why the post script also prints the least mu above 0.5 GHz, where the design's margin shows. Above 0.5 GHz, high gain is least just above the band at tt and ff_cold and near 8.6 GHz at the slow corners, and low gain near 4.7 to 5.3 GHz.

The supply bond wires are the sensitive part. With all three supply wires at 0.75 nH (VSS at 0.5 nH) low gain drops to 0.993 at 4.67 GHz at ff_cold. Alone at 1 nH, the die VDD wire takes high gain to 1.019, the VDD_TANK wire takes low gain to 1.030 and the VDD_BUF wire leaves 1.066 (scratch runs with one wire changed at a time). The decoupling sizes barely move these figures. The datasheet must therefore give 0.5 nH as the bond wire on the supply pins.

## Ground inductance

`make ground-inductance` sweeps lground, the VSS bond wire, at ff_cold in both modes, on the extracted core (run on 2026-12-24, and again on the drawing of a46282b with the same figures to the digits shown).

| lground | 0.5 nH | 0.75 nH | 1 nH | 1.25 nH | 1.5 nH | 2 nH | 3 nH |
|---|---|---|---|---|---|---|---|
| mu HG above 0.5 GHz | 1.155 | 1.115 | 1.092 | 1.078 | 1.069 | 1.056 | 1.043 |
| mu LG above 0.5 GHz | 1.130 | 1.097 | 1.079 | 1.067 | 1.059 | 1.049 | 1.038 |

The least mu over the whole span stays at 1.033 (at 0.1 GHz) throughout, so mu stays above 1 in both modes up to the largest value swept, 3 nH, against the goal of 1 nH; the largest ground inductance with mu above 1 lies beyond the sweep. High gain is least near 2.26 GHz and low gain near 4.1 to 4.4 GHz. Ls returns on its own, so the VSS wire carries only the follower's sink and the bias. The same sweep on the schematic read 1.057 and 1.077 at 3 nH, and a scratch run there at 6 nH still read 1.049.

## Supply step

`make supply-step` steps the board's VDD (both supply pins and Ld's end) by 50 mV in 20 ps, with RF_IN on a 20 ohm source and RF_OUT on 50 ohm, at tt and ff_cold. The decay is the peak of RF_OUT in the window 8 to 10 ns after the step over that in the first 2 ns. The ring frequency comes from the last four swings, counted from the first peak, that exceed 1 % of it, and the ring end is the time of the last such swing.

On the extracted core (`make supply-step` on 2026-12-24, 4 min 7 s on two threads; run again on the drawing of a46282b in 3 min 24 s with the same figures to the digits shown):

| Corner | Mode | First peak | Decay | Ring | Ring end |
|---|---|---|---|---|---|
| tt | high gain | 45.4 mV | -58.7 dB | 1.97 GHz | 1.85 ns |
| tt | low gain | 33.6 mV | -56.1 dB | none | 0.26 ns |
| ff_cold | high gain | 46.7 mV | -61.7 dB | 1.96 GHz | 1.33 ns |
| ff_cold | low gain | 33.5 mV | -58.7 dB | none | 0.25 ns |

The step rings down at both corners in both modes. On the schematic, before the core was drawn again, the same bench read 43.6 mV, -62.4 dB, 2.11 GHz and 1.24 ns in high gain at tt, and 44.9 mV, -65.7 dB, 2.11 GHz and 1.23 ns at ff_cold; in low gain -60.1 and -62.9 dB with no ring. The extracted tank centres lower and rings a little longer.

The first peak is nearly the whole step, because the step reaches D through Ld, which the board must filter. In high gain the tank rings at its own frequency for about 1.2 ns. With the first-cut decoupling the same bench at tt read -53.5 dB, with a 0.66 GHz supply ring that lasted 4.8 ns in both modes.

## Not run

- The supply step at ss_hot, ss_hot_rhigh and ss_cold, and the ground sweep at corners other than ff_cold.
