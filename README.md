# stave-lna: dual-gain LNA for 1.8 to 2.1 GHz on SG13G2

stave-lna is a hard IP low-noise amplifier for the 1800 to 2100 MHz carriers of a cellular receiver, on the IHP SG13G2 process with sg13_lv devices at 1.2 V. A pin selects a high-gain range for weak signals and a low-gain range about 10 dB lower for strong ones.

The amplifier is an inductively degenerated cascode with a tuned load and a source-follower buffer to 50 ohms. Gain is switched at the load and never at the input: in low gain a pMOS switch puts a second rsil resistor across the tank, so the input match and the noise figure do not change with the mode. The input network has a low Q (near 0.75), set by a wide M1 of 696 um, so that Lg stays near 6.7 nH and its loss stays small, and the match hardly moves when Cgs and gm1 shift over the corners.

```
                          board VDD
                             |
                             Ld 3.3 nH              lna_core
               +-------------|-------------------------------------------------+
  RF_IN --Lg---+- G -> Cb -> M1/M2 cascode -- D --+-- tank: Cd, Rd ------------+-- VDD_TANK
      6.7 nH   |               |     ^            +-- gain switch: R_LG, pMOS <-+-- GAIN_HI
               |               S     |            +-- buffer: M3, M4, Cout -----+--> RF_OUT
               |               |     |                    M3 drain -------------+-- VDD_BUF
               |               |     +-- bias: mirror, replica, rhigh feeds <--+-- IBIAS, VDD
               |               |         power-down switches <-----------------+-- ENABLE
               |               |         decoupling on VDD and VDD_BUF         |
               +---------------|-----------------------------------------------+
                               Ls 0.9 nH
                               |
                          board ground (never through VSS)
```

## Pins

| Pin | Kind | Description |
|---|---|---|
| RF_IN | RF input | 50 ohm source, DC at 0 V (blocked on the core by Cb) |
| RF_OUT | RF output | 50 ohm load, AC-coupled by Cout |
| GAIN_HI | CMOS input | high selects high gain, low selects low gain, 1.2 V logic |
| ENABLE | CMOS input | high turns the IP on, low powers it down and overrides GAIN_HI, 1.2 V logic |
| IBIAS | analog input | 50 uA reference current within 10 %, sunk by the IP into an nMOS diode at 0.48 to 0.60 V, released while ENABLE is low |
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V: the bias, the mode driver and the on-die decoupling |
| VDD_BUF | supply | the drain of the follower M3 alone, with its own on-die decoupling |
| VDD_TANK | supply | the return of the tank's on-die parts (Rd, Cd) and of the gain switch, bonded beside Ld's supply end |
| VSS | ground | substrate and every ground |

Ls returns to the board's ground on its own, never through VSS, and Ld's supply end sits on the board's VDD with the board's decoupling beside it. VDD_TANK is bonded to that same board node, so that the tank's three parts return to one AC node, and the follower's drain current flows in the VDD_BUF bond wire alone (note on the package). The benches of the locked rows tie VDD, VDD_BUF and VDD_TANK to one ideal supply (ip/lna.spice), and the package bench gives each pin its own bond wire.

The drawn core (lna_core) adds the pins G, S and D for Lg, Ls and Ld, which stay outside it as lumped inductors with a Q of 10 at 2 GHz. The bias replica carries a source resistor scaled to a DC resistance of 1.13 ohm in Ls, the series loss of the lumped model. An Ls with less DC resistance raises the core current, by about 0.05 mA for each 0.1 ohm less at tt (gm of M1 times the drop that is lost).

## In a package

What the board must give each pin, as the package bench models it (benches/package.spice):

| Pin | Board connection |
|---|---|
| VDD | the chip's 1.2 V rail through one bond wire of 0.5 nH or less |
| VDD_BUF | the same rail through a bond wire of its own, 0.5 nH or less |
| VDD_TANK | the board node of Ld's supply end, through a bond wire of 0.5 nH or less; the board decouples that node |
| VSS | the board's ground; mu stayed above 1 up to 3 nH of ground wire at ff_cold |
| S | Ls, returned to the board's ground on its own, never through VSS |
| D | Ld, whose other end sits on the board's decoupled VDD |
| IBIAS | a 50 uA reference within 10 %, sunk by the IP |

The core carries its own damped decoupling: xcvdd, 20 pF of pMOS gate with 2.3 ohm of rsil from VDD to VSS, and xcbuf_left with xcbuf_centre, 40 pF with 2.9 ohm from VDD_BUF to VSS. Their gate leakage is 0.41 uA at tt and 1.14 uA at ff_cold (decoupling bench, schematic; note on the package).

On the extracted core at the five corners, with 0.5 nH and 0.1 ohm on every supply and ground pin and the ESD pads on the die (the package and supply benches of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 7de2d9e, 2026-12-25):

| Figure | Own row's limit | tt | Worst of five corners |
|---|---|---|---|
| mu in high gain, least over 0.1 to 10 GHz | above 1 | 1.045 | 1.033 (ff_cold, at 0.1 GHz) |
| mu in low gain, least over 0.1 to 10 GHz | above 1 | 1.045 | 1.033 (ff_cold, at 0.1 GHz) |
| mu in high gain, least above 0.5 GHz | | 1.243 | 1.155 (ff_cold, 2.23 GHz) |
| S11 in high gain, greatest over the band | -8 dB or less | -13.0 dB | -12.5 dB (ff_cold) |
| S11 in low gain, greatest over the band | -8 dB or less | -16.9 dB | -16.3 dB (ss_cold) |
| S21 in high gain, least over the band | 12 dB or more | 15.52 dB | 14.36 dB (ss_cold) |
| Ripple on VDD and VDD_BUF to RF_OUT at 2 GHz, high gain | goal -10 dB or less | +3.6 dB | +4.1 dB (ss_hot_rhigh), not met |
| The same, low gain | goal -10 dB or less | -9.6 dB | -7.3 dB (ss_hot_rhigh), not met |

The supply rejection misses its goal, and both rows stand in signoff/pending: the decoupling's return current lifts the die's VSS through its one bond wire, which puts the ripple on the bulk of M1 and, through 91 fF under Cb, on its gate (note on reference and supply). A die ground of about 0.06 nH, as a down-bond or many wires give, read -11.1 to -11.5 dB in high gain in a schematic run with the first-cut decoupling; it was not run on the extracted core. A 50 mV step on the board's VDD with a 20 ohm source rings down by 56 to 62 dB in 8 ns at tt and ff_cold (`make supply-step`, extracted), and `make ground-inductance` kept mu above 1 to 3 nH of ground wire (extracted, ff_cold).

The reference is specified at 50 uA within 10 %. At 55 uA the supply current at tt is 13.39 mA against 14 mA, and at 45 uA the slow corners keep S21 in high gain at 14.00 dB or more, the noise figure at 2.08 dB or less and the core current after start-up at 5.13 mA or more (own rows idd_iref_high, s21_hg_iref_low, nf_hg_iref_low and startup_iref_low, extracted, 2026-12-24; note on reference and supply).

## Power-down

ENABLE low turns the whole IP off and overrides GAIN_HI. The pMOS mirror's gate goes to VDD, the gates of the reference mirror to VSS, and the replica, the M2 gate level and B4 are pulled to VSS, so the gates of M1 and M2 follow through their rhigh feeds and M4 goes off. A transmission gate parts IBIAS from the reference mirror's gates, so a reference left on draws nothing, and the mode driver selects low gain. ENABLE high brings every current back from the reference alone, with no start-up circuit, and the wake-up is set by the M1 gate feed, 10.5 kohm, charging Cb (note on power-down).

The power-down bench runs in CI on the extracted core at the five corners. ENABLE falls, stays low for 5.5 us and rises again, and every current is read from the transient. IBIAS comes from a pMOS current source on its own supply at the corner's VDD. The figures below are from the power-down bench of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 7de2d9e (2026-12-25, extracted core), with the tone row from `make wake-tone`.

| Figure | Own row's limit | tt | Worst of five corners |
|---|---|---|---|
| Supply current of the IP, ENABLE low, decoupling included | 1 uA or less at tt, 10 uA or less at every corner | 0.52 uA | 1.20 uA (ff_cold) |
| IBIAS pin current, ENABLE low | 1 uA or less | 0.003 uA | 0.010 uA (ss_hot and ss_hot_rhigh) |
| Wake-up, core and buffer currents and the M1 gate within 5 % | 1 us or less | 515 ns | 676 ns (ff_cold) |
| The same, buffer current alone | | 91 ns | 103 ns (ss_hot) |
| S21 with ENABLE low, greatest over the band | -20 dB or less | -43.3 dB | -41.7 dB (ss_hot_rhigh) |
| High-gain tone gain 1 us after ENABLE rises, less its final value | 1 dB or less, at tt | 0.002 dB (16.032 against 16.034 dB) | |

The decoupling's gate leakage is most of the power-down current (0.41 uA of the 0.52 uA at tt). The wake-up is set by the core current at every corner, since the M1 gate must come within about 4 mV of its final value before the current is within 5 %; the M1 gate itself is within 5 % after 327 ns at tt and 425 ns at ff_cold. The tone row is from `make wake-tone` on 2026-12-25 (extracted core), a -40 dBm tone at 2 GHz read over the 20 periods from 1 us after ENABLE rises and against a window of the same length from the operating point. It runs outside CI, at tt alone, and took 8 min 22 s on one thread with other runs sharing the machine. On the schematic it reads 0.001 dB.

The planted fault sink_gate_unswitched leaves B4 unswitched, so in power-down M4 conducts below threshold under the follower. Row power_down_idd_tt catches it (planted faults below).

## Current budget

| Branch | Plan at tt | tt, schematic |
|---|---|---|
| Core (M1, M2) | 6.0 mA | 6.18 mA |
| Buffer (M3, M4) | 4.5 mA | 5.43 mA |
| Bias, with the reference | 0.3 mA | about 0.7 mA |
| Gain-mode driver and ENABLE buffer | under 1 uA static | under 1 uA |
| Total | 10.8 mA | 12.33 mA |

The bias exceeds the plan by 0.4 mA because its replica grew to four fingers at 200 uA, fed from a one-to-four mirror of the reference, and the buffer's diode grew to eight fingers at 200 uA. Both cut the spread under mismatch (note on the bias replica). The figures are from `make op` on 2026-12-24 (schematic). The extracted core draws the same 12.32 mA at tt (`make corners`).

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

Every locked row is judged on the extracted core: signoff/lna.toml names the GDS built from layout/lna_core.py as the layout of lna_core, and signoff extracts it (capacitance only) before each run. The extracted figures below are from the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 7de2d9e (2026-12-25), with the core as drawn now (power-down switches, decoupling, supply pins, antenna protection); the supply current under mismatch is from an earlier `make mismatch`, not run again. The schematic figures beside them are from `make corners-schematic` on 2026-12-25. All are with Cd of 0.49 pF, R_LG of 39.8 ohm and the M1 gate feed at 10.5 kohm. The schematic carries no wire loads, so its tank centres higher than the drawn one and its step at ss_hot_rhigh falls to 7.93 dB. It is shown only to give the size of the layout's effect. The mismatch samples of the sp bench are the 10 fixed-seed samples that signoff runs at tt.

| Figure | Specification | tt, extracted | tt, schematic | Worst of five corners, extracted | Worst, schematic |
|---|---|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 15.5 dB | 15.6 dB | 14.4 dB (ss_cold) | 14.6 dB (ss_cold) |
| S21 in high gain at 2 GHz | | 16.1 dB | 16.9 dB | 14.9 dB (ss_cold) | 15.6 dB (ss_cold) |
| S21 in high gain, 10 mismatch samples at tt | 12 dB or more | 15.4 to 15.6 dB | | | |
| S21 in low gain at 2 GHz | | 5.7 dB | 6.3 dB | | |
| Gain step, least over the band | 8 dB or more | 9.7 dB | 9.0 dB | 8.7 dB (ss_hot_rhigh) | 7.9 dB (ss_hot_rhigh) |
| Gain step, greatest over the band | 12 dB or less | 10.4 dB | 10.9 dB | 11.4 dB (ss_cold) | 11.8 dB (ss_cold) |
| S11 in high gain, greatest over the band | -8 dB or less | -11.2 dB | -13.5 dB | -10.9 dB (ff_cold) | -12.4 dB (ss_hot_rhigh) |
| S11 in low gain, greatest over the band | -8 dB or less | -17.1 dB | -12.2 dB | -16.5 dB (ss_hot_rhigh) | -11.6 dB (ss_hot) |
| S22 at 2 GHz, high gain | | -4.1 dB | -3.4 dB | -3.4 dB (ff_cold) | -2.9 dB (ff_cold) |
| S22 at 2 GHz, low gain | | -3.6 dB | -3.6 dB | -3.1 dB (ff_cold) | -3.1 dB (ff_cold) |
| Rollett K in high gain, least from 0.1 to 10 GHz | above 1 | 8.6 | 8.4 | 7.7 (ss_hot_rhigh) | 7.4 (ss_hot_rhigh) |
| Rollett K in low gain, least from 0.1 to 10 GHz | above 1 | 79 | 86 | 56 (ss_hot_rhigh) | 62 (ss_hot_rhigh) |
| Noise figure in high gain, greatest over the band | 3.5 dB or less | 1.70 dB | 1.52 dB | 2.04 dB (ss_hot) | 1.82 dB (ss_hot) |
| Noise figure in low gain, at 2 GHz | | 2.68 dB | 2.48 dB | 3.15 dB (ss_hot) | 2.90 dB (ss_hot) |
| Noise figure in low gain, greatest over the band | | 2.83 dB | 2.57 dB | 3.32 dB (ss_hot) | 3.00 dB (ss_hot) |
| Supply current, idle, with the reference | 14 mA or less at tt | 12.3 mA | 12.3 mA | | |
| Supply current, 10 mismatch samples at tt | 14 mA or less | 11.8 to 12.5 mA | | | |
| Core current (M1 and M2) | | 6.18 mA | 6.18 mA | 5.66 to 6.34 mA | 5.66 to 6.34 mA |
| Core current after a slow supply ramp, a late reference or a ramp in low gain | 5 mA or more | 6.18 mA | 6.18 mA | 5.66 mA (ss_cold) | 5.66 mA (ss_cold) |
| Tone gain in high gain, from power-up | 12 dB or more | 16.1 dB | 16.9 dB | 14.8 dB (ss_cold) | 15.6 dB (ss_cold) |
| Tone gain in low gain, from power-up | | 5.7 dB | 6.3 dB | | |
| Settling of the mode change | | 1.25 ns | 1.25 ns | 1.5 ns | 1.5 ns |

The extracted core loses 0.8 dB of S21 at 2 GHz and 0.18 dB of noise figure against the schematic, mostly through about 0.2 pF more on D and 0.1 pF on the M1 gate (note on the drawn core). Under mismatch the core current spreads with a sigma of 0.17 mA on the extracted core against 0.26 mA on the schematic, because each extracted finger draws its own mismatch. The three crossings of `make crossings` met every row on the extracted core too, with the gain step 0.33 dB above its floor at the hot fast crossings (note on crossings); they were run before the power-down and not again.

Against the plan's targets at tt, S21 at 2 GHz on the extracted core is 1.4 dB short of 17.5 dB, S11 in high gain is 3.8 dB short of -15 dB, the buffer takes 5.4 mA against 4.5 mA (see the note Buffer gain and current) and the bias 0.7 mA against 0.3 mA (current budget above). The step, K and the noise figure meet their targets.

### Linearity

The IIP3 rows and the rows that compare the model with the transistors are figures of the real-number model, model/lna.sv, from the model bench of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 7de2d9e (2026-12-25). At each corner the bench fits the model to single 2 GHz tones on the extracted core, at -35 and -30 dBm in high gain and -25 and -20 dBm in low gain, and then runs the model in Icarus with two tones at 2.00 and 2.05 GHz (-35 and -25 dBm a tone). The transistor two-tone figures are from `make twotone` on the extracted core at 7de2d9e (2026-12-25; note on two tones), the worse of the two IM3 sides at the weaker level, and the compression points from `make compression` at tt on the extracted core at 7de2d9e (2026-12-25).

| Figure | Mode | tt | Worst of five | From |
|---|---|---|---|---|
| IIP3, two tones | high gain | -6.87 dBm | -9.55 dBm (ss_hot_rhigh) | model |
| IIP3, two tones | low gain | +2.40 dBm | -0.68 dBm (ss_hot_rhigh) | model |
| IIP3, two tones at -35 dBm a tone | high gain | -6.95 dBm | -9.59 dBm (ss_hot_rhigh) | extracted core |
| IIP3, two tones at -25 dBm a tone | low gain | +2.51 dBm | -0.70 dBm (ss_hot_rhigh) | extracted core |
| Model less transistors, IIP3 | both | +0.08, -0.11 dB | 0.12 dB at most (ff_cold in high gain, ss_cold in low gain) | model and extracted core |
| Model S21 at 2 GHz less the transistors' | both | 0.003, 0.002 dB | 0.004 dB at most | model and extracted core |
| Middle tone level against the cubic fit | high, low gain | 0.7 %, 0.9 % | 1.6 % (ss_hot_rhigh, low gain) | extracted core |
| Input 1 dB compression | high gain | -18.9 dBm | | extracted core |
| Input 1 dB compression | low gain | -9.5 dBm | | extracted core |

`make agreement MODEL_RUNS=build/signoff/lna/spec/model` compares the model's intercepts with the transistor two-tone runs at the five corners in both modes, and every one lies within 1 dB (table in the datasheet). IM3 rises 3.0 to 3.5 dB per dB of drive on the transistors, so the intercept falls as the drive rises and the fit is made where IM3 still rises close to 3 dB per dB. Both modes compress in the buffer. The planted bias fault moves the model's high-gain intercept to -16.55 dBm at tt in the same `.ci/run` (note on the bias fault).

### Strong-input ratings

The rating is the largest input at which every MOS of the core keeps all six of its terminal voltages within the card's 1.6 V and no junction passes 0.4 V forward. From the strong bench of `make strong` at its three corners on 2026-12-24, in 1 dB steps, on the extracted core with the schematic beside it (note on strong input). The target of each mode is its input 1 dB compression at the same corner, from the schematic.

| Corner | High gain, extracted | Schematic | Target | Low gain, extracted | Schematic | Target |
|---|---|---|---|---|---|---|
| tt | -18 dBm | -19 dBm | -19.4 dBm | -7 dBm | -8 dBm | -9.8 dBm |
| ss_cold | -17 dBm | -18 dBm | -20.5 dBm | -4 dBm | -4 dBm | -10.3 dBm |
| ff_cold | -21 dBm | -22 dBm | -18.3 dBm | -10 dBm | -10 dBm | -8.7 dBm |

Both ratings miss their targets at ff_cold, where D rests high and reaches 1.6 V against the substrate first (pending row strong-rating-ff_cold, note on strong input). `make strong` at ff_cold was run again on the extracted core at 7de2d9e on 2026-12-25, with the power-down switches drawn: high gain -21 dBm (edge -20.4 dBm) against a schematic compression of -17.8 dBm on the same day, and low gain -9 dBm (edge -8.9 dBm) against -8.4 dBm. tt and ss_cold were not run again. The operating limits stay -21 dBm in high gain and -10 dBm in low gain, the worst of the three corners, and the receiver must select low gain before the high-gain rating is passed.

### Band 40 on the benches

BAND_HI high selects 2.3 to 2.4 GHz. The tran bench raises it once in its tone record, after the mode change, and reads the high-gain tone gain at 2.35 GHz and the settling of the band change, in the same way as the 2 GHz figures. `make twotone-b40` and `make strong-b40` run the two-tone and strong-input decks with the band and the tones given as parameters. The figures below are from the schematic on 2026-12-25 (`signoff sim ... --schematic`); none has been run on the extracted core.

| Figure | tt, schematic | Five corners, schematic | From |
|---|---|---|---|
| High-gain tone gain at 2.35 GHz, band 40 | 13.99 dB | 12.90 (ss_cold) to 14.55 dB (ss_hot_rhigh) | tran bench, gain_hg_b40_db |
| Settling of the band change, within 5 % at 2.35 GHz | 2.77 ns | 2.13 (ff_cold) to 3.40 ns (ss_cold) | tran bench, band_settle_ns |
| IIP3, tones at 2.35 and 2.40 GHz, -35 dBm a tone, worse side | -3.29 dBm in high gain | | make twotone-b40 at tt alone |
| The same, -25 dBm a tone | +4.66 dBm in low gain | | make twotone-b40 at tt alone |

The tran bench's other figures read as before at tt to the digits printed. The band's settling depends on the phase of the tone when the band capacitor switches: with the band change moved to three other times within a period of the tone, and once to a later schedule, it read 1.70 to 2.77 ns at tt, so it is known to about 1 ns. Its band-40 gain reads 0.06 dB above S21 at 2.35 GHz from the sp bench (13.93 dB, the same day), because the plate of the band capacitor still charges through its 48 kohm hold resistor when the record ends. The same two-tone deck at 2.00 and 2.05 GHz read -5.21 dBm in high gain and +3.62 dBm in low gain at tt on the schematic that day, so band 40 gains about 2 dB and 1 dB of intercept with its lower gain. IM3 rose by 3.12 dB per dB of drive in high gain and 3.29 to 3.33 in low gain.

`make strong-b40` has not been run. A check with two levels a mode at ff_cold on the schematic started the deck and the post read it, and showed the open band switch xtank.xmband at 1.41 V from drain to source at -28 dBm in both modes, the largest stress in the core at that level: its plate rests at VDD_TANK in band 40, so the tone's swing on the plate adds to a full VDD. The ladder starts at -28 dBm in high gain and -18 dBm in low gain, and the post fails if the first level already fails.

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

From `make noise-sources` at tt on 2026-12-25 (schematic), whose run log lists the output noise density of every device at 2 GHz. The shares below are of the output noise power, where the noise figure is 1.48 dB. The run is of the schematic with Cd of 0.49 pF, R_LG of 39.8 ohm and the M1 gate feed at 10.5 kohm, and the extracted core reads about 0.12 dB more at 2 GHz.

| Source | Share |
|---|---|
| 50 ohm source at 290 K | 71.1 % |
| Loss of Lg | 12.4 % |
| M1 | 4.9 % |
| M2 | 3.8 % |
| Rd | 2.2 % |
| Loss of Ld | 1.3 % |
| G1 feed (rhigh) | 1.2 % |
| Loss of Ls | 1.0 % |
| M4 | 0.6 % |
| M3 | 0.6 % |
| Mode driver, second inverter | 0.4 % |

The G1 feed's share rose from 0.8 % at 15.7 kohm (the same run on 2026-12-24) when it was cut for the wake-up.

## Drawn core

![lna_core](layout/lna_core.png)

The core is drawn by one KLayout script, layout/lna_core.py, from the kit's SG13_dev PCells, in one cell of 338 by 206.1 um (69,662 um2), decoupling included. The script reads every size by instance name from the block files in ip/, so the drawing always follows the schematic. `make gds` builds build/gds/lna_core.gds in about 3 s, and the GDS is never committed. The picture above is made from it by layout/lna_core_png.py (`make layout-png`).

- M1, M2 and M3 stand in one column, with the four-finger replica beside M1 and M2 in the same orientation. Cb is to the left, Cg2 beside M2 and the buffer capacitors to the right.
- The pMOS mirror runs along the top under the VDD rail, four rows of four slots in one N-well. Each 96-finger device is four PCells of 24 fingers. The diode fills the middle slot and the replica and the buffer are cross-coupled in the slots beside it, so all three share one centroid. The sink M4 is drawn in two halves with its diode between them.
- The decoupling fills the empty parts of the cell: xcbuf_left in three rows left of the bias corridor, xcbuf_centre in one row above the gain switch, and xcvdd in one row on top of the mirror bank.
- A substrate tie ring surrounds the cell and tie strips run inside it, on all four sides of M1 and M2. The own rule script reads every N+ point within 8.6 um of a tie. There is one VSS net, joined through the cell on wide Metal2.
- Every port is labelled on metal at the cell edge. G, S and D meet the lumped Lg, Ls and Ld outside the cell.

Extraction is capacitance only. Magic's netlist keeps each finger as its own transistor, 1,263 devices, and adds 3.8 pF of wiring in all. The signal nets carry the following (the extracted netlist of the power-down bench at tt, 2026-12-25; the `.ci/run` of 93a574a read the same to the digits shown).

| Net | Wiring capacitance | Of which to ground |
|---|---|---|
| G | 18 fF | 11 fF |
| G1 (M1 gate) | 131 fF | 91 fF, mostly the bottom plate of Cb |
| D | 175 fF | 48 fF, with 79 fF to the source of M2 inside its fingers |
| S | 120 fF | 20 fF |
| RF_OUT | 36 fF | 16 fF |

`signoff run signoff/lna_core.toml` holds the drawn core alone: DRC of the kit's deck with no error, an LVS match (57 devices and 11 ports after parallel fingers merge), and S21 in high gain of at least 12 dB over the band at tt, ss_cold and ff_cold (15.5, 14.4 and 15.7 dB on the extracted core, in a `signoff run signoff/lna_core.toml` of 2026-12-25). `make rules` runs the own script, measure/rules.py, which measures two of the kit's rules on the GDS: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines. It also runs the kit's antenna deck on the core on one thread. On 2026-12-25 it read 8.56 um at most for LU.b, no spacing violation and no antenna violation.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, after which it rebuilds the GDS. Each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| r_lg_decimal | R_LG drawn 2.15 um long for 21.5 um, in the schematic and so in the layout | row step_max on the sp bench: a patched copy read a step of 20.0 to 22.9 dB at the five corners, in the same `.ci/run` |
| tie_strip_short | the substrate tie strip above the left half of M4 drawn a tenth of its length | the own rule script: N+ of M4 lies 22.8 um from a tie |
| sink_gate_unswitched | the pull-down of B4 left out of the bias and the drawing, so B4 is the one mirror gate that power-down does not switch | row power_down_idd_tt on the power-down bench: a patched copy read 4.92 uA at tt against 0.52 uA, in the same `.ci/run` (extracted) |
| buffer_mirror_width | the buffer's copy of the pMOS mirror drawn 120 um wide, the width of the one-unit copy, for 480 um, in the schematic and so in the layout | row iip3_hg on the model bench: a patched copy read -16.55 dBm at tt, against -6.87 dBm, in the `.ci/run` on a fresh clone of 7de2d9e (note on the bias fault) |

## Use

The electrical characteristics, pins, external parts, ratings and the use of the real-number model are in the datasheet, doc/datasheet.md. The IP has no clocked logic, so no RTL bench, reset test or OpenROAD flow applies. The gain-mode driver is a transistor-level NAND of GAIN_HI and EN with an inverter after it, inside the switch block, and ENABLE has its own buffer of two inverters (ip/enable.spice).

The project needs ngspice 45 with the SG13G2 kit under $PDK_ROOT, Icarus Verilog 13 (iverilog -g2012, for the model), Python 3 with venv, make, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that all that fails stands in signoff/pending. signoff/pending holds the project's own rows on the strong-input rating at ff_cold and on the supply rejection in both modes, which are stretch rows that gate nothing.

| Command | What it does |
|---|---|
| `make tt` | the sp, noise, tran and tone benches at the typical corner, with their figures printed |
| `make test` | the measurement tests, the GDS, the own rule script, then `signoff run` on signoff/lna.toml and signoff/lna_core.toml, then the pending list |
| `make gds`, `make layout-png`, `make rules` | the drawn core's GDS, its picture, and the own rule script on it |
| `make corners` | the sp, noise, tran and startup benches at the five corners, on the extracted core |
| `make corners-schematic` | the same on the schematic |
| `make mismatch` | the tran bench with ten fixed-seed mismatch samples at tt |
| `make crossings` | the sp, noise, tran and startup benches at the three crossings, from sweeps/crossings.toml |
| `make strong` | the strong-input ratings at tt, ss_cold and ff_cold, from sweeps/strong.toml |
| `make strong-b40` | the strong-input ratings in band 40, BAND_HI high with the tone at 2.35 GHz, at ff_cold, from sweeps/strong_b40.toml |
| `make wake-tone` | the high-gain tone gain 1 us after ENABLE rises against its final value, at tt, from sweeps/wake_tone.toml |
| `make twotone` | the transistor two-tone intercept at the five corners, from sweeps/twotone.toml |
| `make twotone-b40` | the same in band 40, BAND_HI high with tones at 2.35 and 2.40 GHz, at tt and ss_hot_rhigh, from sweeps/twotone_b40.toml |
| `make model` | the model bench at the five corners, on the extracted core |
| `make agreement` | the model's intercepts against the transistor runs of `make twotone`, held to 1 dB (MODEL_RUNS names the model runs to read) |
| `make datasheet` | doc/datasheet.md's generated tables and its plots, from the last `signoff run`, `make compression`, `make twotone` and `make agreement` |
| `make tone`, `make compression`, `make op`, `make noise-sources` | the sweeps and probes quoted above |

`make tt` ends without an error, with the tone bench's middle level 0.73 % and 0.90 % off its cubic fit at tt (taskset to four cores, 6 min 28 s, on 2026-12-24). `.ci/run` installs what CI needs (make and Icarus Verilog from the system's packages where missing, scikit-rf, numpy, matplotlib, pytest and the klayout module in a virtual environment in the clone) and runs `make test`.

### Run time

Each bench's time at tt on one thread, measured by `signoff sim signoff/lna.toml BENCH --corner tt --samples 0 -j 1` on 2026-12-24 on this 8-core machine with other runs sharing it:

| Bench | Extracted core | Schematic |
|---|---|---|
| sp, both modes | 11 s | 1.1 s |
| noise, both modes | 10 s | 0.9 s |
| tran | 118 s | 3.3 s |
| model | 132 s | |
| startup | 32 s | 1.2 s |
| power_down | 64 s | 2.5 s |

The power_down figures were measured the same way on 2026-12-25, with seven other runs on the machine. The model bench is the exception to one thread: it starts its nine ngspice runs at once, each on one thread, and then runs the model in Icarus. Its 132 s are the wall time of `signoff sim signoff/lna.toml model --corner tt` on 2026-12-24 on the machine unloaded, of which the longest ngspice run took 67 s.

The tran bench powers up on a 1 ns step for 1.5 us, then runs its tone from the operating point on an 8 ps step for 67 ns: 2 GHz in high gain, low gain from 23 ns, high gain again with a 2.35 GHz tone from 44 ns, and BAND_HI high from 49.1 ns. Its post holds the idle supply current of the tone run within 1 % of the powered-up one, so the tone run starts from the state that power-up reaches. The bench as it stood before, one record on an 8 ps step throughout, took 63 s on the schematic at tt (`signoff sim signoff/lna.toml tran --corner tt` on 2026-12-24), so about 30 minutes a corner would be expected on the extracted core.

The band change lengthened the tone record from 60 to 67 ns: each part now holds twice the post's 20-period gain window and no more. On the schematic at tt the deck's two transient runs took 25,428 Newton iterations before the change and 28,559 after it, 12 % more (ngspice's rusage on the run folders of `signoff sim signoff/lna.toml tran --corner tt --schematic`, 2026-12-25). Their wall time on one thread, six runs each with other runs sharing the machine, was 7.3 to 11.7 s before and 8.7 to 12.4 s after. The extracted tran bench should then take about 133 s at tt against 118 s; it was not run.

The band-40 runs outside CI are as long as their band-1 counterparts, since they run the same decks: `make twotone-b40` about 30 to 38 minutes a corner on the extracted core (its two corners at once on two cores) and `make strong-b40` about 30 minutes at ff_cold. On the schematic at tt, `signoff sim sweeps/twotone_b40.toml twotone_b40` took 1 min 57 s on one thread on 2026-12-25.

On a fresh clone of 93a574a with an empty HOME, `.ci/run` took 20 min 36 s on 8 cores on 2026-12-24. The spec rows of signoff/lna.toml took 677 s of it, its two faults 454 s (the bias fault reruns the model bench at the five corners), the drawn core's configuration about 70 s and the tests 35 s. Run again on 8 cores on a fresh clone of fffb1d9 on 2026-12-25, with no other run of the project on the machine, it took 26 min 27 s: spec rows 915 s, faults 564 s, the drawn core's configuration about 80 s and the tests 39 s. On two cores, `taskset -c 0,1 .ci/run` on a fresh clone of da0a730 with an empty HOME took 85 min 18 s on 2026-12-25, while `make twotone` ran on five of the other cores for its first 58 minutes and `make compression` on the sixth for its first 52. There the spec rows took 3095 s, the faults 1888 s, the drawn core's configuration about 85 s and the tests 48 s. All three runs ended SIGNOFF PASS on both configurations. With the power-down, `.ci/run` on a fresh clone of 7de2d9e with an empty HOME took 28 min 30 s on 8 cores on 2026-12-25, while one strong-input run of `make strong` at ff_cold shared the machine: spec rows 1046 s, its three faults 540 s, the drawn core's configuration about 75 s and the tests 52 s. It ended SIGNOFF PASS on both configurations with rc 0. The two-core time was not measured again. On a fresh clone of a2aa4d7, where each GDS build has a temporary folder of its own, `.ci/run` took 33 min 7 s on 8 cores on 2026-12-25 with no other run on the machine: spec rows 1116 s and faults 723 s. It ended SIGNOFF PASS on both configurations with rc 0. The model bench starts one ngspice run a deck, up to the number of cores, at each of the five corners at once.

## Files

| Folder | Contents |
|---|---|
| model/ | the real-number model lna.sv and its testbench for Icarus |
| ip/ | one subcircuit a block: cascode, tank, gain_switch, buffer, bias, decoupling, enable, lna_core, lna, inductor |
| benches/ | ngspice decks: sp, noise, tran, startup, power_down, wake_tone, tone, compression, op, noise_sources, strong, twotone, package, supply, supply_step, decoupling |
| layout/ | the script that draws lna_core, and the script that makes its picture (committed beside them) |
| sweeps/ | configurations for runs outside CI: crossings, strong input and two tones in both bands, the package's sweeps, the tone through the wake-up |
| measure/ | Touchstone reduction, noise figure, DFT, cubic fit, compression, two-tone intercept, terminal stress, transient measurement and the own layout rules |
| tests/ | pytest tests of the measurement code, with their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the whole LNA and of the drawn core, the locked limits and the pending list |
| doc/ | the datasheet with its generator and plots in doc/datasheet/, the design review table and doc/notes/, one note per design failure |
