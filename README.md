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
               |               |     +-- bias: mirror, replica, rhigh feeds <--+-- IBIAS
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
| IBIAS | analog input | 50 uA reference current, sunk by the IP into an nMOS diode at 0.48 to 0.60 V |
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | ground | substrate and every ground |

The drawn core (lna_core) adds the pins G, S and D for Lg, Ls and Ld, which stay outside it as lumped inductors with a Q of 10 at 2 GHz. The bias replica carries a source resistor scaled to a DC resistance of 1.13 ohm in Ls, the series loss of the lumped model. An Ls with less DC resistance raises the core current, by about 0.05 mA for each 0.1 ohm less at tt (gm of M1 times the drop that is lost).

## Current budget

| Branch | Plan at tt | tt, schematic |
|---|---|---|
| Core (M1, M2) | 6.0 mA | 6.18 mA |
| Buffer (M3, M4) | 4.5 mA | 5.43 mA |
| Bias, with the reference | 0.3 mA | about 0.7 mA |
| Gain-mode driver | under 1 uA static | under 1 uA |
| Total | 10.8 mA | 12.33 mA |

The bias exceeds the plan by 0.4 mA because its replica grew to four fingers at 200 uA, fed from a one-to-four mirror of the reference, and the buffer's diode grew to eight fingers at 200 uA. Both cut the spread under mismatch (note on the bias replica). The figures are from `make op` on 2026-12-24 (schematic).

## Corners

| Corner | Process | VDD | Temp | res | cap | hbt |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ | typ | typ |
| ss_hot | ss | 1.08 V | 85 C | bcs | wcs | wcs |
| ss_hot_rhigh | ss | 1.08 V | 85 C | wcs | wcs | wcs |
| ss_cold | ss | 1.08 V | -40 C | bcs | bcs | wcs |
| ff_cold | ff | 1.32 V | -40 C | wcs | bcs | bcs |

Every bench takes its models, supply and temperature from signoff, which writes them into the deck for the corner named. One bench at one corner runs as `signoff sim signoff/lna.toml BENCH --corner tt`. The three crossings of `make crossings` (fast devices hot at both supplies, and cold with res bcs) are in the note on crossings.

## Results

Every figure below comes from the schematic, with junction areas on every MOS and estimated wire loads (50 fF on G, S, D and RF_OUT). None comes from an extracted layout yet, because the core is not drawn. The corner figures are from `make corners`, the mismatch figures from its 10 fixed-seed samples of the sp bench at tt and from `make mismatch`, all run on 2026-12-24.

| Figure | Specification | tt | Worst of five corners |
|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 16.6 dB (17.2 dB at 2 GHz) | 15.3 dB (ss_cold) |
| S21 in high gain, 10 mismatch samples at tt | 12 dB or more | 16.3 to 16.7 dB | |
| S21 in low gain at 2 GHz | | 6.7 dB | |
| Gain step, least over the band | 8 dB or more | 9.5 dB | 8.6 dB (ss_hot_rhigh) |
| Gain step, greatest over the band | 12 dB or less | 10.4 dB | 11.4 dB (ss_cold) |
| S11 in high gain, greatest over the band | -8 dB or less | -14.9 dB | -14.1 dB (ff_cold) |
| S11 in low gain, greatest over the band | -8 dB or less | -13.6 dB | -12.9 dB (ss_hot) |
| S22 at 2 GHz, high gain | | -4.0 dB | -3.3 dB (ff_cold) |
| S22 at 2 GHz, low gain | | -3.6 dB | -3.1 dB (ff_cold) |
| Rollett K in high gain, least from 0.1 to 10 GHz | above 1 | 9.4 | 8.4 (ss_hot_rhigh) |
| Rollett K in low gain, least from 0.1 to 10 GHz | above 1 | 88 | 63 (ss_hot_rhigh) |
| Noise figure in high gain, greatest over the band | 3.5 dB or less | 1.53 dB | 1.82 dB (ss_hot) |
| Noise figure in low gain, at 2 GHz | | 2.41 dB | 2.81 dB (ss_hot) |
| Noise figure in low gain, greatest over the band | | 2.52 dB | 2.93 dB (ss_hot) |
| Supply current, idle, with the reference | 14 mA or less at tt | 12.3 mA | |
| Supply current, 10 mismatch samples at tt | 14 mA or less | 11.7 to 12.8 mA | |
| Core current (M1 and M2) | | 6.18 mA | 5.66 to 6.31 mA |
| Core current after a slow supply ramp or a late reference | 5 mA or more | 6.18 mA | 5.66 mA (ss_cold) |
| Tone gain in high gain, from power-up | 12 dB or more | 17.1 dB | 15.8 dB (ss_cold) |
| Tone gain in low gain, from power-up | | 6.7 dB | |
| Settling of the mode change | | 1.25 ns | 1.5 ns |

The three crossings of `make crossings` meet every row too, with the gain step 0.08 dB above its floor at ff_hot_rhigh (note on crossings).

Against the plan's targets at tt, in the same runs, S21 at 2 GHz is 0.3 dB short of 17.5 dB, S11 in low gain is 1.4 dB short of -15 dB, the buffer takes 5.4 mA against 4.5 mA (see the note Buffer gain and current) and the bias 0.7 mA against 0.3 mA (current budget above). The step, K and the noise figure meet their targets.

### Linearity

IIP3 rows are figures of the real-number model, which is not built yet, so they have no figure. The transistor figures below are from the schematic. The two-tone figures are from `make twotone`, the single-tone estimates from `make tone` and the compression points from `make compression`, all on 2026-12-24. Two-tone intercepts are the worse of the two IM3 sides.

| Figure | Mode | tt | Worst of five corners |
|---|---|---|---|
| IIP3 from two tones at -35 dBm a tone | high gain | -6.8 dBm | -9.7 dBm (ss_hot_rhigh) |
| IIP3 from two tones at -30 dBm a tone | high gain | -7.8 dBm | -11.2 dBm (ss_hot_rhigh) |
| IIP3 from two tones at -25 dBm a tone | low gain | +2.5 dBm | -0.9 dBm (ss_hot_rhigh) |
| IIP3 from two tones at -20 dBm a tone | low gain | +1.5 dBm | -2.55 dBm (ss_hot_rhigh) |
| IIP3 estimate from single tones | high gain | -7.3 dBm | |
| IIP3 estimate from single tones | low gain | +2.0 dBm | |
| Input 1 dB compression | high gain | -19.4 dBm | |
| Input 1 dB compression | low gain | -9.8 dBm | |

IM3 rises 3.1 to 3.6 dB per dB of drive, so the intercept falls as the drive rises, and the model's cubic must be fitted at -35 dBm a tone or lower in high gain (note on two tones). Both modes compress in the buffer. The single-tone estimates rest on cubic coefficients that differ by 16 % and 18 % between level pairs, above the bench's own 10 % limit (pending row tone-spread).

### Strong-input ratings

The rating is the largest input at which every MOS of the core keeps all six of its terminal voltages within the card's 1.6 V and no junction passes 0.4 V forward. From `make strong` on 2026-12-24 (schematic), in 1 dB steps. The target of each mode is its input 1 dB compression at the same corner.

| Corner | High gain | Target | Low gain | Target |
|---|---|---|---|---|
| tt | -19 dBm | -19.4 dBm | -8 dBm | -9.8 dBm |
| ss_cold | -18 dBm | -20.5 dBm | -4 dBm | -10.3 dBm |
| ff_cold | -22 dBm | -18.3 dBm | -10 dBm | -8.7 dBm |

Both ratings miss their targets at ff_cold, where D rests at 1.294 V and reaches 1.6 V against the substrate first (pending row strong-rating-ff_cold, note on strong input). The operating limits are therefore -22 dBm in high gain and -10 dBm in low gain, and the receiver must select low gain before the high-gain rating is passed.

### Operating point of M1

From `make op` at tt on 2026-12-24 (schematic). Cgs and Cgd include the overlap capacitance.

| Quantity | Value |
|---|---|
| Id | 6.18 mA |
| gm | 84.8 mS |
| Cgs | 0.492 pF |
| Cgd | 0.293 pF |
| Vgs | 0.521 V |
| Vds | 0.328 V |
| Vdsat | 0.159 V |
| gm of M2 | 80.3 mS |

With the Miller part of Cgd, Cin = Cgs + (1 + gm1/gm2) Cgd is 1.09 pF and Gm near 62 mS.

### Noise contributors

From `make noise-sources` at tt on 2026-12-24 (schematic), whose run log lists the output noise density of every device at 2 GHz. The shares below are of the output noise power, where the noise figure is 1.48 dB.

| Source | Share |
|---|---|
| 50 ohm source at 290 K | 71.2 % |
| Loss of Lg | 12.4 % |
| M1 | 5.1 % |
| M2 | 3.8 % |
| Rd | 2.2 % |
| Loss of Ld | 1.3 % |
| Loss of Ls | 1.0 % |
| G1 feed (rhigh) | 0.8 % |
| M4 | 0.7 % |
| M3 | 0.7 % |
| Mode driver, second inverter | 0.4 % |

## Use

The project needs ngspice 45 with the SG13G2 kit under $PDK_ROOT, Python 3 with venv, make, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that all that fails stands in signoff/pending, which the project carries today.

| Command | What it does |
|---|---|
| `make tt` | the sp, noise, tran and tone benches at the typical corner, with their figures printed |
| `make test` | the measurement tests, then `signoff run signoff/lna.toml`, then the pending list |
| `make corners` | the sp, noise, tran and startup benches at the five corners |
| `make mismatch` | the tran bench with ten fixed-seed mismatch samples at tt |
| `make crossings` | the sp, noise, tran and startup benches at the three crossings, from sweeps/crossings.toml |
| `make strong` | the strong-input ratings at tt, ss_cold and ff_cold, from sweeps/strong.toml |
| `make twotone` | the transistor two-tone intercept at the five corners, from sweeps/twotone.toml |
| `make tone`, `make compression`, `make op`, `make noise-sources` | the sweeps and probes quoted above |

`make tt` ends with an error today, because the tone bench fails its own spread check. `.ci/run` installs what CI needs (make from the system's packages, scikit-rf, numpy, matplotlib and pytest in a virtual environment in the clone) and runs `make test`. On a fresh clone with an empty HOME it took 2 min 14 s on 8 cores on 2026-12-24, of which the spec rows took 73 s, all on the schematic.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a block: cascode, tank, gain_switch, buffer, bias, lna_core, lna, inductor |
| benches/ | ngspice decks: sp, noise, tran, startup, tone, compression, op, noise_sources, strong, twotone |
| sweeps/ | configurations for runs outside CI: crossings, strong input, two tones |
| measure/ | Touchstone reduction, noise figure, DFT, cubic fit, compression, two-tone intercept, terminal stress and transient measurement |
| tests/ | pytest tests of the measurement code, with their decks in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and doc/notes/, one note per design failure |
