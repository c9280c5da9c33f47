# stave-lna datasheet

stave-lna is a hard IP low-noise amplifier for the 1800 to 2100 MHz carriers of a cellular receiver, and for 2300 to 2400 MHz (LTE band 40) with BAND_HI high, on IHP SG13G2 with sg13_lv devices at 1.2 V. A single pin selects one of two gain ranges. High gain serves weak signals, and low gain, about 10 dB lower, serves strong ones. The input match and the noise figure hardly change with the mode, because the gain is switched at the load and never at the input.

## Block description

The amplifier is an inductively degenerated nMOS cascode (M1 and M2) with a tuned load and a source-follower buffer to 50 ohm. The drawn core, lna_core, contains every transistor, resistor and capacitor. The three inductors are lumped parts outside it.

- The input network has a low Q, set by a wide M1, so the match holds when Cgs and gm of M1 move over the corners. Cb blocks DC at the gate.
- The load is Ld with the capacitance of D, its Q lowered by a parallel rsil resistor Rd. For 1.8 to 2.1 GHz an nMOS switch adds a MIM capacitor on D, and BAND_HI high opens it.
- In low gain a pMOS switch puts a second rsil resistor (R_LG) across the tank. In band 40 the branch is 6.8 ohm longer, because the tank Q is higher there.
- The buffer is a source follower (M3) over a current sink (M4), AC-coupled to RF_OUT.
- The bias mirrors the reference on IBIAS into a replica of the core and feeds the gates of M1 and M2 through rhigh resistors.
- A pin ENABLE powers the whole IP down: its switches cut the mirrors, take the gates of M1, M2 and M4 to VSS and release IBIAS.

## Pins

| Pin | Kind | Description |
|---|---|---|
| RF_IN | RF input | from a 50 ohm source through Lg, DC at 0 V |
| RF_OUT | RF output | into a 50 ohm load, AC-coupled on the core |
| GAIN_HI | CMOS input | gain mode, 1.2 V logic, high selects high gain |
| BAND_HI | CMOS input | band, 1.2 V logic, low selects 1.8 to 2.1 GHz, high selects 2.3 to 2.4 GHz |
| ENABLE | CMOS input | power, 1.2 V logic, high turns the IP on, low powers it down and overrides GAIN_HI |
| IBIAS | analog input | 50 uA reference current, sunk by the IP, released while ENABLE is low |
| VDD | supply | 1.2 V nominal: the bias, the mode driver and the on-die decoupling |
| VDD_BUF | supply | 1.2 V nominal: the drain of the follower alone |
| VDD_TANK | supply | 1.2 V nominal: the return of Rd, the gain switch and the band capacitor's hold resistor, carrying 25 uA or less with BAND_HI low |
| VSS | ground | substrate and every ground of the IP, except Ls |

The drawn core adds the pins G, S and D for the inductors. Every pin is labelled on metal at the cell edge.

## External parts

The inductors are placed outside the core and must match the lumped models that every figure below was simulated with. Each is a series resistance behind an ideal inductance, sized for a Q of 10 at 2 GHz, so its DC resistance equals that series resistance.

| Part | Between | Inductance | Q at 2 GHz | DC resistance |
|---|---|---|---|---|
| Lg | RF_IN and G | 5.4 nH | 10 | 6.79 ohm |
| Ls | S and the board ground | 0.9 nH | 10 | 1.13 ohm |
| Ld | the board VDD and D | 2.8 nH | 10 | 3.52 ohm |

- The bias replica carries a source resistor scaled to the 1.13 ohm of Ls. An Ls with less DC resistance raises the core current, by about 0.05 mA for each 0.1 ohm less at tt.
- IBIAS must be fed with 50 uA within 10 %. The IP sinks it into an nMOS diode that sits at 0.48 to 0.60 V, so the source must hold its current down to that level.
- GAIN_HI drives a CMOS NAND gate in the VDD domain and draws no static current beyond leakage (under 1 uA). It must be driven to VDD for high gain and to VSS for low gain.
- ENABLE drives a CMOS inverter in the VDD domain. It must be driven to VDD for operation and to VSS for power-down, and it overrides GAIN_HI, so the IP sits in low gain while ENABLE is low.
- BAND_HI drives a CMOS NOR gate in the VDD domain and draws no static current beyond leakage. It must be driven to VSS for 1.8 to 2.1 GHz and to VDD for 2.3 to 2.4 GHz. The gain settles within 3.4 ns after BAND_HI rises. The change back to band 1 is slower and fails 3.4 ns at tt and ss_hot: the closing band switch pulls down a plate that rests at VDD_TANK, which rings the tank, and the output carries a burst at that change (extracted core, a falling-edge run on a copy of the tran deck, 2026-12-26; note on band-40 margins).

## Supply, ground and package

The IP must be bonded as the package bench models it (0.5 nH and 0.1 ohm on each supply and ground pin, the ESD pads on the die); every figure below in this section is from that bench on the extracted core at the five corners, with BAND_HI low unless a row says otherwise (the package and supply benches of the `signoff run signoff/lna.toml` of the `.ci/run` of 0ca824b, 2026-12-25).

| Pin | What the integrator must provide |
|---|---|
| VDD | 1.2 V from the chip's rail through one bond wire of 0.5 nH or less |
| VDD_BUF | the same rail through a bond wire of its own, 0.5 nH or less; it carries the follower's drain current alone |
| VDD_TANK | the board node of Ld's supply end, through a bond wire of 0.5 nH or less; the board decouples that node |
| VSS | the board's ground; in band 1 stable with up to 3 nH of ground wire (ff_cold, the corner of least margin); band 40 fails with a ground wire longer than 0.5 nH at ff_cold, where mu in high gain falls under 1 near 2.68 GHz (`make ground-inductance` of 2026-12-26, extracted core; note on band-40 margins) |
| S | Ls to the board's ground on its own, never through VSS |
| D | Ld from the board's decoupled VDD |
| IBIAS | 50 uA within 10 % |

The core holds 20 pF of damped pMOS decoupling from VDD to VSS and 40 pF from VDD_BUF to VSS, whose gate leakage is 0.41 uA at tt and 1.14 uA at ff_cold (schematic).

| Parameter | Limit | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|
| mu in high gain, least over 0.1 to 10 GHz | above 1 | 1.033 (ff_cold) | 1.045 | 1.062 (ss_hot_rhigh) | none |
| mu in low gain, least over 0.1 to 10 GHz | above 1 | 1.033 (ff_cold) | 1.045 | 1.062 (ss_hot_rhigh) | none |
| mu in high gain with BAND_HI high, least over 0.1 to 10 GHz, IBIAS at 50 uA; band 40 fails at 55 uA at ff_cold | above 1 | 1.026 (ff_cold, 2.67 GHz) | 1.045 | 1.062 (ss_hot_rhigh) | none |
| S11 in high gain, greatest over the band | -8 or less | -12.4 (ff_cold) | -12.0 | -11.7 (ss_hot_rhigh) | dB |
| S11 in low gain, greatest over the band | -8 or less | -10.7 (ff_cold) | -10.3 | -10.2 (ss_hot_rhigh) | dB |
| S21 in high gain, least over the band | 12 or more | 13.16 (ss_hot) | 14.45 | 14.93 (ff_cold) | dB |
| Ripple on VDD and VDD_BUF to RF_OUT at 2 GHz, high gain | goal -10 or less, not met | +1.6 (ss_cold) | +3.6 | +3.9 (ss_hot_rhigh) | dB |
| Ripple on VDD and VDD_BUF to RF_OUT at 2 GHz, low gain | goal -10 or less, not met | -11.0 (ss_cold) | -8.4 | -6.0 (ss_hot_rhigh) | dB |
| Ripple on VDD and VDD_BUF to RF_OUT at 10 MHz, both modes | | -62.4 (ss_cold) | -55.1 | -54.6 (ss_hot_rhigh) | dB |

The least mu over the sweep falls at 0.1 GHz, where both ports are almost lossless reflections and mu tends to 1/|S22|; above 0.5 GHz it is 1.124 or more in high gain and 1.160 or more in low gain. The package rows of band 40 are in the band-40 table below. Ripple on the supply pins in band reaches the output nearly undamped, mostly because the decoupling's current lifts the die's VSS through its bond wire; the receiver's supply must be clean near 2 GHz, or the die given a ground of about 0.06 nH. A 50 mV step on the board's VDD, with a 20 ohm source, rang down by 56 to 62 dB within 8 ns at tt and ff_cold before the second band (`make supply-step`, not run again).

With the reference at the ends of its tolerance (extracted, same run): at 55 uA the supply current at tt is 13.43 mA (14 mA or less); at 45 uA S21 in high gain is 12.58 dB or more, the noise figure 2.09 dB or less and the core current after start-up 5.13 mA or more at ss_hot and ss_cold.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| VDD | 1.08 V | 1.20 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| IBIAS (the band-40 package figures hold at 50 uA; in a package, band 40 fails at 55 uA at ff_cold, extracted core, note on band-40 margins) | 45 uA | 50 uA | 55 uA |
| Source and load impedance | | 50 ohm | |

Every figure is simulated at five corners. Each corner sets the MOS process, the supply, the temperature and the corners of the kit's resistors (res), MIM capacitors (cap) and bipolar devices (hbt).

| Corner | Process | VDD | Temp | res | cap | hbt | Stands for |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ | typ | typ | typical part |
| ss_hot | ss | 1.08 V | 85 C | bcs | wcs | wcs | least gain and most noise |
| ss_hot_rhigh | ss | 1.08 V | 85 C | wcs | wcs | wcs | least gain step, with rsil high and the switch weakest |
| ss_cold | ss | 1.08 V | -40 C | bcs | bcs | wcs | least headroom and greatest gain step, with rsil low |
| ff_cold | ff | 1.32 V | -40 C | wcs | bcs | bcs | most gain and current, least stability margin |

## Electrical characteristics

Each row is a row of the specification, judged by signoff at every corner it names. Min and Max are the extremes over the corners, with the corner that gives them, and Typ is the figure at tt. The IIP3 rows and the rows that compare the model with the transistors are figures of the real-number model.

<!-- generated block electrical, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/values.csv, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Parameter | Limit | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|---|
| S21 in high gain, least over 1.8 to 2.1 GHz | 12 or more | 13.0 (ss_cold) | 14.1 | 14.5 (ff_cold) | dB | extracted core |
| High-gain S21 less low-gain S21, least over the band | 8 or more | 8.50 (ss_hot_rhigh) | 10.1 | 10.7 (ss_cold) | dB | extracted core |
| High-gain S21 less low-gain S21, greatest over the band | 12 or less | 9.54 (ss_hot_rhigh) | 10.8 | 11.5 (ff_cold) | dB | extracted core |
| S11 in high gain, greatest over the band | -8 or less | -12.0 (ss_hot) | -11.7 | -11.7 (tt) | dB | extracted core |
| S11 in low gain, greatest over the band | -8 or less | -10.9 (ff_cold) | -10.7 | -10.5 (ss_cold) | dB | extracted core |
| Rollett K in high gain, least over 0.1 to 10 GHz (above 1) | 1 or more | 11.3 (ss_hot_rhigh) | 12.2 | 16.0 (ss_cold) | none | extracted core |
| Rollett K in low gain, least over 0.1 to 10 GHz (above 1) | 1 or more | 84.6 (ss_hot_rhigh) | 118 | 166 (ss_cold) | none | extracted core |
| Noise figure in high gain from .noise, source at 290 K, noiseless load, greatest over the band | 3.5 or less | 1.28 (ff_cold) | 1.64 | 2.01 (ss_hot) | dB | extracted core |
| IIP3 in high gain, tones at 2.00 and 2.05 GHz, from the model | -12 or more | -7.88 (ss_hot_rhigh) | -5.62 | -5.54 (ff_cold) | dBm | model |
| IIP3 in low gain, tones at 2.00 and 2.05 GHz, from the model | -12 or more | 0.425 (ss_hot_rhigh) | 3.06 | 3.26 (ff_cold) | dBm | model |
| Model S21 at 2 GHz against the transistors, high gain, magnitude of the difference | 0.5 or less | 0.00238 (ff_cold) | 0.00376 | 0.00578 (ss_hot_rhigh) | dB | model |
| Model S21 at 2 GHz against the transistors, low gain, magnitude of the difference | 0.5 or less | 0.000989 (ss_hot_rhigh) | 0.00169 | 0.00265 (ss_cold) | dB | model |
| Supply current with the reference current, idle, from a transient | 14 or less | 12.4 (tt) | 12.4 | 12.4 (tt) | mA | extracted core |
| Tone gain in high gain, whole circuit from power-up, typical corner | 12 or more | 14.8 (tt) | 14.8 | 14.8 (tt) | dB | extracted core |
| Tone gain in high gain, whole circuit from power-up, every corner | 12 or more | 13.4 (ss_cold) | 14.8 | 15.1 (ff_cold) | dB | extracted core |
| Core current after a slow supply ramp and after a late reference, the lesser of the two, whole circuit from 0 V | 5 or more | 5.66 (ss_cold) | 6.18 | 6.34 (ff_cold) | mA | extracted core |
| S21 in high gain over the band, ten mismatch samples at the typical corner | 12 or more | 13.9 (sample 7) | 14.1 (mean) | 14.2 (sample 4) | dB | extracted core, 10 mismatch samples at tt |

From `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core unless the last column says otherwise.
<!-- end of generated block electrical -->

The following figures are printed by the same benches but carry no limit.

<!-- generated block typical, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/BENCH/CORNER/post.log, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Parameter | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|
| S21 in high gain at 2 GHz | 13.4 (ss_cold) | 14.8 | 15.1 (ff_cold) | dB | extracted core |
| S21 in low gain at 2 GHz | 2.11 (ss_cold) | 4.08 | 5.74 (ss_hot_rhigh) | dB | extracted core |
| S22 in high gain at 2 GHz | -5.03 (ss_hot_rhigh) | -4.10 | -3.42 (ff_cold) | dB | extracted core |
| S22 in low gain at 2 GHz | -4.14 (ss_hot_rhigh) | -3.54 | -3.08 (ff_cold) | dB | extracted core |
| Noise figure in high gain at 2 GHz | 1.22 (ff_cold) | 1.57 | 1.92 (ss_hot) | dB | extracted core |
| Noise figure in low gain at 2 GHz | 2.56 (ff_cold) | 3.01 | 3.50 (ss_hot) | dB | extracted core |
| Noise figure in low gain, greatest over the band | 2.66 (ff_cold) | 3.12 | 3.63 (ss_hot) | dB | extracted core |
| Core current (M1 and M2), idle | 5.66 (ss_cold) | 6.18 | 6.34 (ff_cold) | mA | extracted core |
| Tone gain in low gain, whole circuit from power-up | 2.07 (ss_cold) | 4.05 | 5.71 (ss_hot_rhigh) | dB | extracted core |
| Settling of the mode change, GAIN_HI falling, within 5 % at 2 GHz | 1.25 (tt) | 1.25 | 1.50 (ss_hot) | ns | extracted core |
| S21 in low gain with BAND_HI high, least over 2.3 to 2.4 GHz | 1.46 (ss_cold) | 3.64 | 5.33 (ss_hot_rhigh) | dB | extracted core |
| Tone gain in high gain at 2.35 GHz with BAND_HI high, whole circuit | 12.6 (ss_cold) | 14.1 | 14.8 (ss_hot_rhigh) | dB | extracted core |
| Settling of the band change, BAND_HI rising, within 5 % at 2.35 GHz | 1.91 (ff_cold) | 2.55 | 3.40 (ss_hot) | ns | extracted core |

From `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core.
<!-- end of generated block typical -->

### S-parameters

<!-- generated block sparameters, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/sp, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
![S21](datasheet/s21.png)

![S11](datasheet/s11.png)

![S22](datasheet/s22.png)

S-parameters from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core, at tt, ss_hot_rhigh, ss_cold, ff_cold. Solid lines are high gain, dashed lines low gain, and the band is shaded.
<!-- end of generated block sparameters -->

### Noise figure

<!-- generated block noise, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/noise, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
![Noise figure](datasheet/noise.png)

Noise figure from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core, at tt, ss_hot. Solid lines are high gain, dashed lines low gain.
<!-- end of generated block noise -->

## Band 40

With BAND_HI high the band switch opens and the tank centres in 2.3 to 2.4 GHz. The input match is shared by both bands. Each row below repeats a row of the specification over 2.3 to 2.4 GHz, with the same limit, and is judged in CI at every corner on the extracted core.

<!-- generated block bands, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/values.csv, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Parameter | Limit | 1.8 to 2.1 GHz | 2.3 to 2.4 GHz | Unit |
|---|---|---|---|---|
| S21 in high gain | 12 or more | 13.0 (ss_cold) | 12.5 (ss_cold) | dB |
| High-gain S21 less low-gain S21 | 8 or more | 8.50 (ss_hot_rhigh) | 9.22 (ss_hot_rhigh) | dB |
| High-gain S21 less low-gain S21 | 12 or less | 11.5 (ff_cold) | 11.1 (ss_cold) | dB |
| S11 in high gain | -8 or less | -11.7 (tt) | -10.5 (ss_hot_rhigh) | dB |
| S11 in low gain | -8 or less | -10.5 (ss_cold) | -15.8 (ss_hot_rhigh) | dB |
| Rollett K in high gain | 1 or more | 11.3 (ss_hot_rhigh) | 7.34 (ss_hot_rhigh) | none |
| Rollett K in low gain | 1 or more | 84.6 (ss_hot_rhigh) | 52.3 (ss_hot_rhigh) | none |
| Noise figure in high gain from .noise | 3.5 or less | 2.01 (ss_hot) | 2.13 (ss_hot) | dB |
| Edwards-Sinsky mu in high gain with bond wires on every supply and ground pin | 1 or more | 1.03 (ff_cold) | 1.03 (ff_cold) | none |
| Edwards-Sinsky mu in low gain with bond wires on every supply and ground pin | 1 or more | 1.03 (ff_cold) | 1.03 (ff_cold) | none |
| S11 in high gain at the board | -8 or less | -11.7 (ss_hot_rhigh) | -12.7 (ss_hot_rhigh) | dB |
| S11 in low gain at the board | -8 or less | -10.2 (ss_hot_rhigh) | -16.9 (ss_hot_rhigh) | dB |
| S21 in high gain at the board | 12 or more | 13.2 (ss_hot) | 13.2 (ss_cold) | dB |

The worst corner of each row, from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core.
<!-- end of generated block bands -->

<!-- generated block band-40, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/values.csv, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Parameter | Limit | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|---|
| S21 in high gain with BAND_HI high, least over 2.3 to 2.4 GHz | 12 or more | 12.5 (ss_cold) | 14.0 | 14.7 (ss_hot_rhigh) | dB | extracted core |
| High-gain S21 less low-gain S21 with BAND_HI high, least over 2.3 to 2.4 GHz | 8 or more | 9.22 (ss_hot_rhigh) | 10.2 | 11.0 (ss_cold) | dB | extracted core |
| High-gain S21 less low-gain S21 with BAND_HI high, greatest over 2.3 to 2.4 GHz | 12 or less | 9.39 (ss_hot_rhigh) | 10.4 | 11.1 (ss_cold) | dB | extracted core |
| S11 in high gain with BAND_HI high, greatest over 2.3 to 2.4 GHz | -8 or less | -12.6 (ss_cold) | -11.0 | -10.5 (ss_hot_rhigh) | dB | extracted core |
| S11 in low gain with BAND_HI high, greatest over 2.3 to 2.4 GHz | -8 or less | -18.4 (ss_cold) | -16.4 | -15.8 (ss_hot_rhigh) | dB | extracted core |
| Rollett K in high gain with BAND_HI high, least over 0.1 to 10 GHz (above 1) | 1 or more | 7.34 (ss_hot_rhigh) | 8.65 | 12.1 (ss_cold) | none | extracted core |
| Rollett K in low gain with BAND_HI high, least over 0.1 to 10 GHz (above 1) | 1 or more | 52.3 (ss_hot_rhigh) | 73.5 | 105 (ss_cold) | none | extracted core |
| Noise figure in high gain with BAND_HI high from .noise, source at 290 K, noiseless load, greatest over 2.3 to 2.4 GHz | 3.5 or less | 1.42 (ff_cold) | 1.79 | 2.13 (ss_hot) | dB | extracted core |
| Edwards-Sinsky mu in high gain with BAND_HI high and bond wires on every supply and ground pin, least over 0.1 to 10 GHz | 1 or more | 1.03 (ff_cold) | 1.05 | 1.06 (ss_hot_rhigh) | none | extracted core |
| Edwards-Sinsky mu in low gain with BAND_HI high and bond wires on every supply and ground pin, least over 0.1 to 10 GHz | 1 or more | 1.03 (ff_cold) | 1.05 | 1.06 (ss_hot_rhigh) | none | extracted core |
| S11 in high gain with BAND_HI high at the board, with the package, greatest over 2.3 to 2.4 GHz | -8 or less | -15.3 (ss_cold) | -13.3 | -12.7 (ss_hot_rhigh) | dB | extracted core |
| S11 in low gain with BAND_HI high at the board, with the package, greatest over 2.3 to 2.4 GHz | -8 or less | -19.4 (ss_cold) | -17.4 | -16.9 (ss_hot_rhigh) | dB | extracted core |
| S21 in high gain with BAND_HI high at the board, with the package, least over 2.3 to 2.4 GHz | 12 or more | 13.2 (ss_cold) | 14.8 | 15.6 (ss_hot_rhigh) | dB | extracted core |

Own rows of signoff/lna.toml, from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core.
<!-- end of generated block band-40 -->

The gain step of each band at each corner, with its margin inside the window of 8 to 12 dB:

<!-- generated block step-margins, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/values.csv, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Corner | Step, 1.8 to 2.1 GHz (dB) | Margin (dB) | Step, 2.3 to 2.4 GHz (dB) | Margin (dB) |
|---|---|---|---|---|
| tt | 10.1 to 10.8 | 1.22 | 10.2 to 10.4 | 1.62 |
| ss_hot | 9.37 to 10.2 | 1.37 | 9.98 to 10.1 | 1.87 |
| ss_hot_rhigh | 8.50 to 9.54 | 0.496 | 9.22 to 9.39 | 1.22 |
| ss_cold | 10.7 to 11.3 | 0.663 | 11.0 to 11.1 | 0.911 |
| ff_cold | 10.6 to 11.5 | 0.494 | 10.7 to 10.9 | 1.14 |

From `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core. The margin is the nearer distance to 8 or 12 dB.
<!-- end of generated block step-margins -->

<!-- generated block band-40-plots, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/sp and build/signoff/lna/spec/noise, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
![S21 with BAND_HI high](datasheet/s21_b40.png)

![S11 with BAND_HI high](datasheet/s11_b40.png)

![S22 with BAND_HI high](datasheet/s22_b40.png)

![Noise figure with BAND_HI high](datasheet/noise_b40.png)

With BAND_HI high, from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core, S-parameters at tt, ss_hot_rhigh, ss_cold and the noise figure in high gain at tt, ss_hot. Solid lines are high gain, dashed lines low gain, and 2.3 to 2.4 GHz is shaded.
<!-- end of generated block band-40-plots -->

## Linearity

Both modes compress in the buffer while the tank is still linear. The follower runs out of current on the negative half of the output swing, so it clips rather than following a pure cubic.

<!-- generated block compression, by doc/datasheet/build.py (make datasheet) from build/compression/spec/compression/tt, `make compression` of 2026-12-25; edit the script -->
| Mode | Small-signal gain | Input 1 dB compression | Output at compression |
|---|---|---|---|
| high gain | 14.81 dB | -17.7 dBm | -3.9 dBm |
| low gain | 4.08 dB | -8.4 dBm | -5.4 dBm |

![Output against input](datasheet/compression.png)

From `make compression` of 2026-12-25 at tt, on the extracted core, single 2 GHz tones 3 dB apart. The dotted lines extend the small-signal gain, and the diamonds mark the input 1 dB compression.
<!-- end of generated block compression -->

The specification judges IIP3 on the model at each corner. The transistor two-tone bench drives the whole amplifier with two tones at 2.00 and 2.05 GHz, and its intercept is the worse of the two IM3 sides. IM3 rises by 3.0 to 3.5 dB per dB of drive on the extracted core, never by exactly 3, so the intercept falls as the drive rises. The model's cubic is therefore held against the weaker level of each mode, -35 dBm a tone in high gain and -25 dBm in low gain.

<!-- generated block twotone, by doc/datasheet/build.py (make datasheet) from build/twotone/spec/twotone and build/signoff/lna/spec/model, `make twotone` of 2026-12-25 and `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
![Two-tone IM3](datasheet/twotone.png)

Transistor points (dots) from `make twotone` of 2026-12-25, on the extracted core, the worse IM3 side at each level. The model's lines follow its cubic, with the parameters of `signoff run signoff/lna.toml` of 2026-12-25, up to its clamp.
<!-- end of generated block twotone -->

The model agrees with the transistors when its IIP3 lies within 1 dB of the transistor intercept at the weaker level. A row that misses is kept in the table.

<!-- generated block agreement, by doc/datasheet/build.py (make datasheet) from build/agreement/agreement.csv; edit the script -->
| Corner | Mode | Model | Transistors | Model less transistors | Within 1 dB |
|---|---|---|---|---|---|
| tt | high gain | -5.62 dBm | -5.63 dBm | +0.01 dB | yes |
| tt | low gain | +3.06 dBm | +3.16 dBm | -0.10 dB | yes |
| ss_hot | high gain | -6.78 dBm | -6.70 dBm | -0.09 dB | yes |
| ss_hot | low gain | +1.53 dBm | +1.67 dBm | -0.14 dB | yes |
| ss_hot_rhigh | high gain | -7.88 dBm | -7.79 dBm | -0.09 dB | yes |
| ss_hot_rhigh | low gain | +0.43 dBm | +0.47 dBm | -0.05 dB | yes |
| ss_cold | high gain | -7.83 dBm | -7.88 dBm | +0.05 dB | yes |
| ss_cold | low gain | +0.80 dBm | +0.93 dBm | -0.13 dB | yes |
| ff_cold | high gain | -5.54 dBm | -5.64 dBm | +0.10 dB | yes |
| ff_cold | low gain | +3.26 dBm | +3.38 dBm | -0.12 dB | yes |

Read from build/agreement/agreement.csv. The transistor side is the two-tone bench on the extracted core.
<!-- end of generated block agreement -->

## Strong input and gain-mode selection

D sits at VDD through Ld and swings around it, so at strong inputs it rises well above the supply. The amplifier is therefore rated per mode. The rating is the largest available input at 2 GHz at which every MOS of the core keeps all six terminal voltages within the 1.6 V of its model card and no junction passes 0.4 V forward. The ratings below are from the strong-input bench on the extracted core at tt, ss_cold and ff_cold, in 1 dB steps (`signoff sim sweeps/strong.toml strong --corner tt` and `--corner ss_cold,ff_cold`, the corners of `make strong`, on 2026-12-24). The target of each mode is its input 1 dB compression at the same corner, from the compression bench on the schematic.

| Corner | High gain, rating | Target | Low gain, rating | Target |
|---|---|---|---|---|
| tt | -18 dBm | -19.4 dBm | -7 dBm | -9.8 dBm |
| ss_cold | -17 dBm | -20.5 dBm | -4 dBm | -10.3 dBm |
| ff_cold | -21 dBm | -18.3 dBm | -10 dBm | -8.7 dBm |

Both ratings miss their targets at ff_cold, by 2.7 dB in high gain and 1.3 dB in low gain. Run again at ff_cold on 2026-12-25 with the power-down switches drawn, the ratings were -21 dBm in high gain and -9 dBm in low gain, against compression points of -17.8 and -8.4 dBm on the schematic that day, so both still miss. There D rests close to VDD and reaches 1.6 V against the substrate before the buffer compresses, and no change to the gain switch can mend it. These band-1 ratings were read before the second band and not run again. With BAND_HI high at ff_cold the ratings are -19 dBm in high gain and -8 dBm in low gain (`make strong-b40` of 2026-12-25, extracted core, read from 32 of its 34 levels), so band 40 sits inside the limits below. The open band switch stays off and its junction reverse-biased up to both ratings. The part is therefore rated over all corners as follows:

- In high gain the input must stay at or below -21 dBm. The receiver must select low gain before the input passes -21 dBm.
- In low gain the input must stay at or below -10 dBm. Above it no mode keeps the core within its device limits at ff_cold, so the receiver must limit the input ahead of the LNA.

After a change on GAIN_HI the gain settles within SETTLE_NS of the model-parameter table below, at most 2.0 ns (ss_hot_rhigh), so the mode can be changed between bursts. That figure is the longer of the two directions that the model bench reads (`make model` of 2026-12-26, extracted core). The change to high gain is the slower at four corners and as slow at ss_cold, and takes 1.75 ns at tt; the settling row above reads GAIN_HI falling alone.

## Power-down

ENABLE low turns the whole IP off and overrides GAIN_HI. The pMOS mirror's gate is lifted to VDD, the reference mirror's gates go to VSS, and the bias nodes that feed the gates of M1, M2 and M4 are pulled to VSS, so the M1 and M2 gates follow through their rhigh feeds. IBIAS is released, so a reference left on draws nothing from it, and its pin rises towards the reference's own supply. The mode driver selects low gain and the band switch opens while ENABLE is low. ENABLE high brings every current back from the reference alone, and the wake-up is set by the M1 gate feed charging Cb.

The figures below are from the power-down bench on the extracted core. ENABLE falls, stays low for 5.5 us and rises again, and every current is read from the transient, 5.1 to 5.5 us after the fall. IBIAS is fed from a pMOS current source on its own supply at the corner's VDD.

<!-- generated block power-down, by doc/datasheet/build.py (make datasheet) from build/signoff/lna/spec/values.csv, `signoff run signoff/lna.toml` of 2026-12-25; edit the script -->
| Parameter | Limit | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|---|
| Supply current of the IP with ENABLE low, the decoupling's gate leakage included | 1 or less | 0.530 (tt) | 0.530 | 0.530 (tt) | uA | extracted core |
| Supply current of the IP with ENABLE low, the decoupling's gate leakage included | 10 or less | 0.113 (ss_cold) | 0.530 | 1.20 (ff_cold) | uA | extracted core |
| Current into the IBIAS pin with ENABLE low, from a reference on its own supply at the corner's VDD | 1 or less | 0.0000179 (ss_cold) | 0.00309 | 0.0104 (ss_hot_rhigh) | uA | extracted core |
| Time from ENABLE rising until the core current, the buffer current and the M1 gate stay within 5 % of their final values | 1000 or less | 366 (ss_hot) | 515 | 676 (ff_cold) | ns | extracted core |
| S21 with ENABLE low and GAIN_HI high, greatest over 1.8 to 2.1 GHz | -20 or less | -48.0 (ss_cold) | -45.4 | -44.1 (ss_hot_rhigh) | dB | extracted core |

Own rows of signoff/lna.toml, from `signoff run signoff/lna.toml` of 2026-12-25, on the extracted core.
<!-- end of generated block power-down -->

A 2 GHz tone at -40 dBm, read over the 20 periods from 1 us after ENABLE rises, gives a high-gain gain within 0.002 dB of its value from the operating point at tt (16.032 against 16.034 dB, `make wake-tone` of 2026-12-25, extracted core, before the second band and not run again). The decoupling's gate leakage is most of the power-down current. The reference may stay on while ENABLE is low, as it does on the bench.

## Layout

![lna_core](../layout/lna_core.png)

The core is one cell of 327 by 176 um (57,552 um2), decoupling included, drawn from the kit's device cells. It is clean in the kit's DRC, matches its schematic in LVS, and every figure marked as extracted is simulated on its extracted netlist, with wiring capacitance only. A substrate tie ring surrounds the cell. The inductors connect at G, S and D on the cell edge.

## Real-number model

model/lna.sv is a timed real-number model of the whole amplifier, for the chip's simulations in Icarus Verilog. Each mode is a delayed, clamped cubic at 2 GHz, and a change on gain_hi blends from one mode to the other over the settling time of the transistors.

The model has no ENABLE or BAND_HI input yet. It stands for the IP with ENABLE high and BAND_HI low, fitted at 2 GHz, so it covers 1.8 to 2.1 GHz alone. A chip simulation must not rely on it while ENABLE is low or in band 40, where the transistor-level netlist serves.

| Port | Direction | Type | Description |
|---|---|---|---|
| rf_in | input | real | incident wave from a 50 ohm source, V |
| gain_hi | input | logic | high selects high gain, X and Z select low gain |
| rf_out | output | real | voltage across the 50 ohm load, V |

| Parameter | Unit | Description |
|---|---|---|
| GAIN_HG, GAIN_LG | V/V | gain from rf_in to rf_out at 2 GHz |
| DELAY_HG_PS, DELAY_LG_PS | ps | delay at 2 GHz, from 0 to under 500 ps |
| CUBIC_HG, CUBIC_LG | V/V^3 | cubic coefficient, negative when compressive |
| CLAMP_HG_V, CLAMP_LG_V | V | limit on the incident wave; with a negative CUBIC it may not lie above the turning point sqrt(GAIN / (-3 CUBIC)), or the model stops at time 0 |
| SETTLE_NS | ns | time for the 2 GHz envelope to come within 5 % of its final value after a mode change |

Each mode computes rf_out = GAIN u + CUBIC u^3, where u is rf_in clamped to plus or minus CLAMP and delayed by DELAY. rf_out is evaluated at each event of rf_in, so the bench must update rf_in on a step fine enough for 2 GHz (the model bench uses 2.5 ps).

The model bench runs single tones and a mode change each way on the transistors at each corner, fits the parameters to them, and writes them to model_params.txt in its run folder, build/signoff/lna/spec/model/CORNER/ after `signoff run signoff/lna.toml`. `make model` runs the same bench at the five corners into build/model/spec/model/CORNER/. The file names the parameters in lower case (gain_hg). The bench sets each compressive clamp 0.2 % under its turning point, so the values below, rounded to four or six significant digits, still lie under it, and the model runs with them as printed. The values of the last model runs are these:

<!-- generated block model-parameters, by doc/datasheet/build.py --model-only (make datasheet-model) from build/model/spec/model/CORNER/model_params.txt, `make model` of 2026-12-26; edit the script -->
| Corner | GAIN_HG | DELAY_HG_PS | CUBIC_HG | CLAMP_HG_V | GAIN_LG | DELAY_LG_PS | CUBIC_LG | CLAMP_LG_V | SETTLE_NS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.503 | 416.5 | -266.7 | 0.08276 | 1.6 | 403.4 | -10.5 | 0.2249 | 1.75 |
| ss_hot | 5.024 | 426.6 | -317.9 | 0.07244 | 1.588 | 407.3 | -14.79 | 0.1888 | 1.75 |
| ss_hot_rhigh | 5.627 | 428.3 | -457.6 | 0.06389 | 1.937 | 407 | -23.22 | 0.1664 | 2 |
| ss_cold | 4.702 | 408.8 | -377.9 | 0.06427 | 1.275 | 402.2 | -14.01 | 0.1738 | 1.5 |
| ff_cold | 5.684 | 407.2 | -270.4 | 0.08354 | 1.511 | 400.8 | -9.471 | 0.2302 | 1.5 |

From the model bench of `make model` of 2026-12-26.
<!-- end of generated block model-parameters -->

A chip bench sets the parameters of the corner that it simulates when it instantiates the model:

<!-- generated block model-instance, by doc/datasheet/build.py --model-only (make datasheet-model) from build/model/spec/model/tt/model_params.txt, `make model` of 2026-12-26; edit the script -->
```systemverilog
// tt parameters
lna #(
  .GAIN_HG(5.50282), .DELAY_HG_PS(416.489), .CUBIC_HG(-266.709), .CLAMP_HG_V(0.0827644),
  .GAIN_LG(1.59975), .DELAY_LG_PS(403.43), .CUBIC_LG(-10.4989), .CLAMP_LG_V(0.224918),
  .SETTLE_NS(1.75)
) lna_tt (
  .rf_in(lna_in),      // incident wave, V
  .gain_hi(gain_hi),
  .rf_out(lna_out)     // across the 50 ohm load, V
);
```
<!-- end of generated block model-instance -->

The model needs SystemVerilog 2012 in Icarus (`iverilog -g2012 -o chip_tb.vvp model/lna.sv chip_tb.sv`, then `vvp chip_tb.vvp`). Parameters of the top bench can also be set from the command line with `-Pchip_tb.NAME=VALUE`.

The model does not cover the following:

- noise
- the input and output match (S11 and S22), so rf_in is taken as the incident wave whatever the load
- the frequency response away from 2 GHz, since gain and delay are defined there alone
- the supply, the bias and the reference current, which are taken as present and settled

## Regenerating this datasheet

`make datasheet` refills every generated block and redraws the plots in doc/datasheet/ from the last full `signoff run signoff/lna.toml`, the compression bench of `make compression`, the two-tone runs of `make twotone` and the model agreement that `make agreement` writes to build/agreement/agreement.csv. It fails, naming the file, when any of them is missing or garbled.
