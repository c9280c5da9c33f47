# stave-lna: dual-gain LNA for 1.8 to 2.1 GHz on SG13G2

stave-lna is a hard IP low-noise amplifier for the 1800 to 2100 MHz carriers of a cellular receiver, on the IHP SG13G2 process with sg13_lv devices at 1.2 V. A pin selects a high-gain range for weak signals and a low-gain range about 10 dB lower for strong ones.

The amplifier is an inductively degenerated cascode with a tuned load and a source-follower buffer to 50 ohms. Gain is switched at the load and never at the input: in low gain a pMOS switch puts a second rsil resistor across the tank, so the input match and the noise figure do not change with the mode. The input network has a low Q (near 0.75), set by a wide M1 of 696 um, so that Lg stays near 6.7 nH and its loss stays small, and the match hardly moves when Cgs and gm1 shift over the corners.

```
                            VDD
                             |
                             Ld 3.3 nH              lna_core
               +-------------|-------------------------------------------------+
  RF_IN --Lg---+- G -> Cb -> M1/M2 cascode -- D --+-- tank: Cd, Rd             |
      6.7 nH   |               |     ^            +-- gain switch: R_LG, pMOS <-+-- GAIN_HI
               |               S     |            +-- buffer: M3, M4, Cout -----+--> RF_OUT
               |               |     +-- bias: cascoded replica, rhigh feeds <-+-- IBIAS
               +---------------|-----------------------------------------------+
                               Ls 0.9 nH
                               |
                              VSS
```

## Pins

| Pin | Kind | Description |
|---|---|---|
| RF_IN | RF input | 50 ohm source, DC at 0 V (blocked on the core by Cb) |
| RF_OUT | RF output | 50 ohm load, AC-coupled by Cout |
| GAIN_HI | CMOS input | high selects high gain, low selects low gain, 1.2 V logic |
| IBIAS | analog input | 50 uA reference current, sunk by the IP |
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | substrate and every ground |

The drawn core (lna_core) adds the pins G, S and D for Lg, Ls and Ld, which stay outside it as lumped inductors with a Q of 10 at 2 GHz.

## Results

Every figure below comes from the schematic, with junction areas on every MOS and estimated wire loads (50 fF on G, S, D and RF_OUT). None comes from an extracted layout yet, because the core is not drawn. The corner figures are from `make corners`, the mismatch figures from the 10 fixed-seed samples of `signoff sim signoff/lna.toml sp --corner tt`, both run on 2026-12-24.

| Figure | Specification | tt | Worst of five corners |
|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 16.5 dB (17.1 dB at 2 GHz) | 15.3 dB (ss_cold) |
| S21 in high gain, 10 mismatch samples at tt | 12 dB or more | 16.1 to 17.1 dB | |
| S21 in low gain at 2 GHz | | 6.7 dB | |
| Gain step, least over the band | 8 dB or more | 9.5 dB | 8.6 dB (ss_hot_rhigh) |
| Gain step, greatest over the band | 12 dB or less | 10.4 dB | 11.4 dB (ss_cold) |
| S11 in high gain, greatest over the band | -8 dB or less | -15.0 dB | -14.1 dB (ff_cold) |
| S11 in low gain, greatest over the band | -8 dB or less | -13.5 dB | -12.8 dB (ss_hot) |
| Rollett K in high gain, least from 0.1 to 10 GHz | above 1 | 9.4 | 8.4 (ss_hot_rhigh) |
| Rollett K in low gain, least from 0.1 to 10 GHz | above 1 | 88 | 62 (ss_hot_rhigh) |
| Noise figure in high gain, greatest over the band | 3.5 dB or less | 1.54 dB | 1.80 dB (ss_hot) |
| Supply current, idle, with the reference | 14 mA or less at tt | 11.6 mA | |
| Core current (M1 and M2) | | 6.02 mA | 5.72 to 6.15 mA |
| Tone gain in high gain, from power-up | 12 dB or more | 17.1 dB | 15.8 dB (ss_cold) |
| Tone gain in low gain, from power-up | | 6.6 dB | |
| Settling of the mode change | | 1.25 ns | 1.5 ns |

IIP3 is a figure of the real-number model, which is not built yet, so those rows have no figure. The tone bench gives transistor-level intercept estimates at tt (`make tone` on 2026-12-24, schematic): -7.2 dBm in high gain and +2.3 dBm in low gain. Its cubic coefficients differ by 16 % and 19 % between its level pairs, above the bench's own 10 % limit, so the estimates carry about 0.7 dB of uncertainty (see the note Buffer compression and the tone levels in doc/notes/). The input 1 dB compression at tt is -19.3 dBm in high gain and -9.6 dBm in low gain (`make compression` on 2026-12-24, schematic). Both modes compress in the buffer.

Against the plan's targets at tt, in the same runs, S21 at 2 GHz is 0.4 dB short of 17.5 dB, S11 in low gain is 1.5 dB short of -15 dB, and the buffer takes 5.4 mA against 4.5 mA (see the note Buffer gain and current). The step, K, the noise figure and the intercept estimates meet their targets.

### Operating point of M1

From `make op` at tt on 2026-12-24 (schematic). Cgs and Cgd include the overlap capacitance.

| Quantity | Value |
|---|---|
| Id | 6.02 mA |
| gm | 83.1 mS |
| Cgs | 0.488 pF |
| Cgd | 0.291 pF |
| Vgs | 0.518 V |
| Vds | 0.353 V |
| Vdsat | 0.157 V |
| gm of M2 | 78.9 mS |

With the Miller part of Cgd, Cin = Cgs + (1 + gm1/gm2) Cgd is 1.09 pF and Gm near 62 mS.

### Noise contributors

From `make noise-sources` at tt on 2026-12-24 (schematic), whose run log lists the output noise density of every device at 2 GHz. The shares below are of the output noise power, where the noise figure is 1.48 dB.

| Source | Share |
|---|---|
| 50 ohm source at 290 K | 71.2 % |
| Loss of Lg | 12.4 % |
| M1 | 5.2 % |
| M2 | 3.8 % |
| Rd | 2.3 % |
| Loss of Ld | 1.3 % |
| Loss of Ls | 1.0 % |
| M4 | 0.8 % |
| G1 feed (rhigh) | 0.7 % |
| M3 | 0.7 % |
| Mode driver, second inverter | 0.4 % |

## Use

The project needs ngspice 45 with the SG13G2 kit under $PDK_ROOT, Python 3 with venv, make, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that all that fails stands in signoff/pending, which the project carries today.

| Command | What it does |
|---|---|
| `make tt` | the sp, noise, tran and tone benches at the typical corner, with their figures printed |
| `make test` | the measurement tests, then `signoff run signoff/lna.toml`, then the pending list |
| `make corners` | the sp, noise and tran benches at the five corners |
| `make tone`, `make compression`, `make op`, `make noise-sources` | the sweeps and probes quoted above |

`make tt` ends with an error today, because the tone bench fails its own spread check. `.ci/run` installs what CI needs (make from the system's packages, scikit-rf, numpy, matplotlib and pytest in a virtual environment in the clone) and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a block: cascode, tank, gain_switch, buffer, bias, lna_core, lna, inductor |
| benches/ | ngspice decks: sp, noise, tran, tone, compression, op, noise_sources |
| measure/ | Touchstone reduction, noise figure, DFT, cubic fit, compression and transient measurement |
| tests/ | pytest tests of the measurement code, with their decks in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and doc/notes/, one note per design failure |
