# stave-lna: dual-gain LNA for 1.8 to 2.1 GHz and 2.3 to 2.4 GHz on SG13G2

stave-lna is a hard IP low-noise amplifier for the 1800 to 2100 MHz carriers of a cellular receiver, on the IHP SG13G2 process with sg13_lv devices at 1.2 V. A pin selects a high-gain range for weak signals and a low-gain range about 10 dB lower for strong ones, and a second pin moves the amplifier to 2300 to 2400 MHz (LTE band 40).

The amplifier is an inductively degenerated cascode with a tuned load and a source-follower buffer to 50 ohms. Gain is switched at the load and never at the input: in low gain a pMOS switch puts a second rsil resistor across the tank, so the input match and the noise figure do not change with the mode. The input network has a low Q, set by a wide M1 of 696 um, so that Lg stays near 5.4 nH and its loss stays small, one match spans both bands, and the match hardly moves when Cgs and gm1 shift over the corners. The tank carries no fixed capacitor: band 40 runs on the capacitance that D already has, and for 1.8 to 2.1 GHz an nMOS switch adds 0.9 pF of MIM on D (note on the second band).

```
                          board VDD
                             |
                             Ld 2.8 nH              lna_core
               +-------------|-------------------------------------------------+
  RF_IN --Lg---+- G -> Cb -> M1/M2 cascode -- D --+-- tank: Rd, band cap <-----+-- BAND_HI
      5.4 nH   |               |     ^            |                            +-- VDD_TANK
               |               |     |            +-- gain switch: R_LG, pMOS <-+-- GAIN_HI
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
| BAND_HI | CMOS input | low selects 1.8 to 2.1 GHz, high selects 2.3 to 2.4 GHz, 1.2 V logic |
| ENABLE | CMOS input | high turns the IP on, low powers it down and overrides GAIN_HI, 1.2 V logic |
| IBIAS | analog input | 50 uA reference current within 10 %, sunk by the IP into an nMOS diode at 0.48 to 0.60 V, released while ENABLE is low |
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V: the bias, the mode driver and the on-die decoupling |
| VDD_BUF | supply | the drain of the follower M3 alone, with its own on-die decoupling |
| VDD_TANK | supply | the return of Rd, of the gain switch and of the band capacitor's hold resistor, bonded beside Ld's supply end |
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
| VSS | the board's ground; in band 1 mu stayed above 1 up to 3 nH of ground wire at ff_cold, and band 40 fails with a ground wire longer than 0.5 nH at ff_cold (mu under 1 in high gain) |
| S | Ls, returned to the board's ground on its own, never through VSS |
| D | Ld, whose other end sits on the board's decoupled VDD |
| IBIAS | a 50 uA reference within 10 %, sunk by the IP |

The core carries its own damped decoupling: xcvdd, 20 pF of pMOS gate with 2.3 ohm of rsil from VDD to VSS, and xcbuf_left with xcbuf_centre, 40 pF with 2.9 ohm from VDD_BUF to VSS. Their gate leakage is 0.41 uA at tt and 1.14 uA at ff_cold (decoupling bench, schematic; note on the package).

On the extracted core at the five corners, with 0.5 nH and 0.1 ohm on every supply and ground pin and the ESD pads on the die (the package and supply benches of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 0ca824b, 2026-12-25):

| Figure | Own row's limit | tt | Worst of five corners |
|---|---|---|---|
| mu in high gain, least over 0.1 to 10 GHz | above 1 | 1.045 | 1.033 (ff_cold, at 0.1 GHz) |
| mu in low gain, least over 0.1 to 10 GHz | above 1 | 1.045 | 1.033 (ff_cold, at 0.1 GHz) |
| mu in high gain, least above 0.5 GHz | | 1.209 | 1.124 (ff_cold, 2.14 GHz) |
| mu in high gain with BAND_HI high, least over 0.1 to 10 GHz, IBIAS at 50 uA; band 40 fails at 55 uA at ff_cold | above 1 | 1.045 | 1.026 (ff_cold, 2.67 GHz) |
| mu in low gain with BAND_HI high, least over 0.1 to 10 GHz | above 1 | 1.045 | 1.033 (ff_cold, at 0.1 GHz) |
| S11 in high gain, greatest over 1.8 to 2.1 GHz | -8 dB or less | -12.0 dB | -11.7 dB (ss_hot_rhigh) |
| S11 in low gain, greatest over 1.8 to 2.1 GHz | -8 dB or less | -10.3 dB | -10.2 dB (ss_hot_rhigh) |
| S11 in high gain, greatest over 2.3 to 2.4 GHz | -8 dB or less | -13.3 dB | -12.7 dB (ss_hot_rhigh) |
| S11 in low gain, greatest over 2.3 to 2.4 GHz | -8 dB or less | -17.4 dB | -16.9 dB (ss_hot_rhigh) |
| S21 in high gain, least over 1.8 to 2.1 GHz | 12 dB or more | 14.45 dB | 13.16 dB (ss_hot) |
| S21 in high gain, least over 2.3 to 2.4 GHz | 12 dB or more | 14.82 dB | 13.22 dB (ss_cold) |
| Ripple on VDD and VDD_BUF to RF_OUT at 2 GHz, high gain | goal -10 dB or less | +3.6 dB | +3.9 dB (ss_hot_rhigh), not met |
| The same, low gain | goal -10 dB or less | -8.4 dB | -6.0 dB (ss_hot_rhigh), not met |

In band 40 mu dips to 1.026 near 2.67 GHz at ff_cold in high gain, where |S22| is 0.83 and S12 near -30 dB. The schematic does not show the dip, and Rd was cut from 213 to 195 ohm to widen it from 1.014 (note on the second band).

The supply rejection misses its goal, and both rows stand in signoff/pending: the decoupling's return current lifts the die's VSS through its one bond wire, which puts the ripple on the bulk of M1 and, through 91 fF under Cb, on its gate (note on reference and supply). A die ground of about 0.06 nH, as a down-bond or many wires give, read -11.1 to -11.5 dB in high gain in a schematic run with the first-cut decoupling; it was not run on the extracted core. A 50 mV step on the board's VDD with a 20 ohm source rang down by 56 to 62 dB in 8 ns at tt and ff_cold (`make supply-step`, extracted, 2026-12-24, before the second band, not run again). `make ground-inductance` lengthens the VSS wire alone at ff_cold (extracted, 2026-12-26). Band 1 kept mu above 1 up to 3 nH (1.032 at least). Band 40 fails with any ground wire longer than 0.5 nH: in high gain mu reads 0.972 with 0.75 nH, 0.943 with 1 nH and 0.879 with 3 nH, near 2.68 GHz, and in low gain it falls under 1 from 1 nH (0.998). At tt, band 40 in high gain holds with 1 nH (mu 1.014) and fails with 2 nH (0.967) (`signoff sim signoff/lna.toml package --corner tt --at lground=1n,2n`, extracted, 2026-12-26).

The reference is specified at 50 uA within 10 %. At 55 uA the supply current at tt is 13.43 mA against 14 mA, and at 45 uA the slow corners keep S21 in high gain at 12.58 dB or more, the noise figure at 2.09 dB or less and the core current after start-up at 5.13 mA or more (own rows idd_iref_high, s21_hg_iref_low, nf_hg_iref_low and startup_iref_low, extracted, in the same run; note on reference and supply). The package figures above are read at 50 uA. With 55 uA and the same bond wires, band 40 in high gain fails at ff_cold (mu under 1 near 2.7 GHz), while band 1 holds there and both bands hold at tt; this was read on the extracted core on a copy of the package deck with the reference at 55 uA that the project does not keep (2026-12-26; note on band-40 margins).

## Power-down

ENABLE low turns the whole IP off and overrides GAIN_HI. The pMOS mirror's gate goes to VDD, the gates of the reference mirror to VSS, and the replica, the M2 gate level and B4 are pulled to VSS, so the gates of M1 and M2 follow through their rhigh feeds and M4 goes off. A transmission gate parts IBIAS from the reference mirror's gates, so a reference left on draws nothing, and the mode driver selects low gain. ENABLE high brings every current back from the reference alone, with no start-up circuit, and the wake-up is set by the M1 gate feed, 10.5 kohm, charging Cb (note on power-down).

The power-down bench runs in CI on the extracted core at the five corners. ENABLE falls, stays low for 5.5 us and rises again, and every current is read from the transient. IBIAS comes from a pMOS current source on its own supply at the corner's VDD. The figures below are from the power-down bench of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 0ca824b (2026-12-25, extracted core), with the tone row from `make wake-tone` of 7de2d9e, before the second band, not run again. Power-down also opens the band switch, so its hold resistor draws nothing.

| Figure | Own row's limit | tt | Worst of five corners |
|---|---|---|---|
| Supply current of the IP, ENABLE low, decoupling included | 1 uA or less at tt, 10 uA or less at every corner | 0.53 uA | 1.20 uA (ff_cold) |
| IBIAS pin current, ENABLE low | 1 uA or less | 0.003 uA | 0.010 uA (ss_hot and ss_hot_rhigh) |
| Wake-up, core and buffer currents and the M1 gate within 5 % | 1 us or less | 515 ns | 676 ns (ff_cold) |
| The same, buffer current alone | | 91 ns | 103 ns (ss_hot) |
| S21 with ENABLE low, greatest over the band | -20 dB or less | -45.4 dB | -44.1 dB (ss_hot_rhigh) |
| High-gain tone gain 1 us after ENABLE rises, less its final value | 1 dB or less, at tt | 0.002 dB (16.032 against 16.034 dB) | |

The decoupling's gate leakage is most of the power-down current (0.41 uA of the 0.53 uA at tt). The wake-up is set by the core current at every corner, since the M1 gate must come within about 4 mV of its final value before the current is within 5 %; the M1 gate itself is within 5 % after 327 ns at tt and 425 ns at ff_cold. The tone row is from `make wake-tone` on 2026-12-25 (extracted core), a -40 dBm tone at 2 GHz read over the 20 periods from 1 us after ENABLE rises and against a window of the same length from the operating point. It runs outside CI, at tt alone, and took 8 min 22 s on one thread with other runs sharing the machine. On the schematic it reads 0.001 dB.

The planted fault sink_gate_unswitched leaves B4 unswitched, so in power-down M4 conducts below threshold under the follower. Row power_down_idd_tt catches it (planted faults below).

## Second band

BAND_HI high moves the amplifier from 1.8 to 2.1 GHz to 2.3 to 2.4 GHz (LTE band 40). The input match is shared, so only the tank and the low-gain branch change with the band. The tank has no fixed capacitor. In band 40 it runs on the capacitance of D with Ld of 2.8 nH, and for band 1 xmband, a 170 um nMOS, returns 0.9 pF of MIM from D to VSS. When it is off the plate rests at VDD_TANK through about 48 kohm, so the switch's drain junction stays reverse-biased. In band 40 the low-gain branch is 6.8 ohm longer, because the loaded Q of the tank is higher there, and a second 480 um pMOS shorts that resistor in band 1 from the VDD_TANK side. The band driver is a NOR of BAND_HI and EN_B with two inverters, so power-down opens the band switch. The budget, the tuning on the extracted core and the runs behind them are in the note on the second band.

Every row of the specification that binds over the band has an own row over 2.3 to 2.4 GHz with the same limit, judged in CI at every corner on the extracted core. The worst figures of both bands, from the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 0ca824b (2026-12-25, extracted core):

| Figure | Limit | 1.8 to 2.1 GHz | 2.3 to 2.4 GHz |
|---|---|---|---|
| S21 in high gain, least | 12 dB or more | 12.98 dB (ss_cold) | 12.55 dB (ss_cold) |
| S21 in low gain, least | | 1.84 dB (ss_cold) | 1.46 dB (ss_cold) |
| Gain step, least | 8 dB or more | 8.50 dB (ss_hot_rhigh) | 9.22 dB (ss_hot_rhigh) |
| Gain step, greatest | 12 dB or less | 11.51 dB (ff_cold) | 11.09 dB (ss_cold) |
| S11 in high gain, greatest | -8 dB or less | -11.7 dB (tt) | -10.5 dB (ss_hot_rhigh) |
| S11 in low gain, greatest | -8 dB or less | -10.5 dB (ss_cold) | -15.8 dB (ss_hot_rhigh) |
| Rollett K in high gain, least from 0.1 to 10 GHz | above 1 | 11.3 (ss_hot_rhigh) | 7.3 (ss_hot_rhigh) |
| Rollett K in low gain, least from 0.1 to 10 GHz | above 1 | 85 (ss_hot_rhigh) | 52 (ss_hot_rhigh) |
| Noise figure in high gain, greatest | 3.5 dB or less | 2.01 dB (ss_hot) | 2.14 dB (ss_hot) |
| mu on the package bench, least | above 1 | 1.033 (ff_cold) | 1.026 (ff_cold) |
| Tone gain in high gain, whole circuit, at tt | 12 dB or more | 14.76 dB at 2 GHz | 14.07 dB at 2.35 GHz |

The gain step of each band at each corner, with its margin inside 8 to 12 dB (same run):

| Corner | Step, 1.8 to 2.1 GHz | Margin | Step, 2.3 to 2.4 GHz | Margin |
|---|---|---|---|---|
| tt | 10.15 to 10.78 dB | 1.22 dB | 10.20 to 10.38 dB | 1.62 dB |
| ss_hot | 9.37 to 10.22 dB | 1.37 dB | 9.98 to 10.13 dB | 1.87 dB |
| ss_hot_rhigh | 8.50 to 9.54 dB | 0.50 dB | 9.22 to 9.39 dB | 1.22 dB |
| ss_cold | 10.66 to 11.34 dB | 0.66 dB | 10.97 to 11.09 dB | 0.91 dB |
| ff_cold | 10.63 to 11.51 dB | 0.49 dB | 10.68 to 10.86 dB | 1.14 dB |

The margin aimed for was 0.5 dB each way. Band 1 holds it at ss_hot_rhigh and falls 0.01 dB short of it at ff_cold, so the window of 4 dB carries a spread of 3.0 dB over the corners with both ends near 0.5 dB.

The tran bench raises BAND_HI once during its tone record, after the mode change, and reads the high-gain tone gain at 2.35 GHz and the settling of the band change in the same way as the 2 GHz figures. After BAND_HI rises the gain settles within 5 % in 1.9 to 3.4 ns (2.55 ns at tt, 3.40 ns at ss_hot and ss_hot_rhigh) in the same run. The bench reads that direction alone. The change back to band 1 is slower and fails 3.4 ns at tt and ss_hot: the closing band switch pulls down a plate that rests at VDD_TANK, which rings the tank, and the output carries a burst at that change. This was read at tt, ss_hot and ff_cold on the extracted core with a 2 GHz tone at -40 dBm, on a copy of the tran deck with BAND_HI falling that the project does not keep (2026-12-26; note on band-40 margins). The settling depends on the phase of the tone when the switch moves: on the schematic at tt, moving the change within one period of the tone gave 1.70 to 2.77 ns. After the switch opens, its plate charges to VDD_TANK through the hold resistor with a time constant near 50 ns, and the band-40 tone gain of the record reads 0.06 dB above S21 at 2.35 GHz on the schematic for that reason.

`make twotone-b40` runs the transistor two-tone bench with BAND_HI high and tones at 2.35 and 2.40 GHz at tt and ss_hot_rhigh (sweeps/twotone_b40.toml, extracted core at 0ca824b, 2026-12-25). The worse IM3 side at the weaker level gives an IIP3 of -5.28 dBm at tt and -8.04 dBm at ss_hot_rhigh in high gain (-35 dBm a tone), and +3.42 and +0.75 dBm in low gain (-25 dBm a tone), against the specification's -12 dBm. IM3 rose by 3.15 to 3.28 dB per dB of drive. The model is fitted at 2 GHz and is not judged in band 40.

`make strong-b40` runs the strong-input bench at ff_cold with BAND_HI high and the tone at 2.35 GHz (sweeps/strong_b40.toml, extracted core at 0ca824b, 2026-12-25). In high gain the rating is -19 dBm (edge -18.5 dBm), 2 dB above band 1's -21 dBm at ff_cold, because the gain ahead of D is lower. The follower's gate (D) reaches 1.6 V against the substrate first, as in band 1. The open band switch is the next: its plate rests at VDD_TANK and reaches 1.56 V against VSS at the rating and 1.59 V at -18 dBm, and its junction stays reverse-biased by 1.06 V or more, so it neither conducts nor forward-biases up to the rating. In low gain the rating is -8 dBm (edge -7.0 dBm), again set by the follower's gate, with the band switch's plate at 1.55 V. The run stopped at the bench's 90-minute limit with 32 of its 34 levels read, the last two of low gain (-2 and 0 dBm) missing, so the post printed nothing; the ratings above come from the post's own level and rating functions run on the 32 records, and the missing levels lie above the first failing one in each mode.

## Current budget

| Branch | Plan at tt | tt, schematic |
|---|---|---|
| Core (M1, M2) | 6.0 mA | 6.18 mA |
| Buffer (M3, M4) | 4.5 mA | 5.43 mA |
| Bias, with the reference | 0.3 mA | about 0.7 mA |
| Gain-mode driver, ENABLE and BAND_HI buffers | under 1 uA static | under 1 uA |
| Band capacitor's hold resistor, BAND_HI low | | 25 uA |
| Total | 10.8 mA | 12.36 mA |

The bias exceeds the plan by 0.4 mA because its replica grew to four fingers at 200 uA, fed from a one-to-four mirror of the reference, and the buffer's diode grew to eight fingers at 200 uA. Both cut the spread under mismatch (note on the bias replica). The branch figures are from `make op` on 2026-12-24 (schematic), before the second band, and the hold resistor's from its 48 kohm at 1.2 V. The extracted core draws 12.36 mA at tt in band 1 (row idd of the CI run of 0ca824b).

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

Every locked row is judged on the extracted core: signoff/lna.toml names the GDS built from layout/lna_core.py as the layout of lna_core, and signoff extracts it (capacitance only) before each run. The extracted figures below are from the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 0ca824b (2026-12-25), with BAND_HI low, and the schematic figures beside them from `make corners-schematic` on the same day. Lg of 5.4 nH centres the input match of the extracted core, whose input network resonates about 0.25 GHz lower than the schematic's, so the schematic's S11 lies near -8 to -9 dB at the band's lower edge and is shown only to give the size of the layout's effect. The mismatch samples of the sp bench are the 10 fixed-seed samples that signoff runs at tt. Band 40 is in its own section above.

| Figure | Specification | tt, extracted | tt, schematic | Worst of five corners, extracted | Worst, schematic |
|---|---|---|---|---|---|
| S21 in high gain, least over the band | 12 dB or more | 14.1 dB | 14.2 dB | 13.0 dB (ss_cold) | 12.9 dB (ss_cold) |
| S21 in high gain at 2 GHz |  | 14.8 dB | 15.6 dB | 13.4 dB (ss_cold) | 14.0 dB (ss_cold) |
| S21 in high gain, 10 mismatch samples at tt | 12 dB or more | 13.9 to 14.2 dB | | | |
| S21 in low gain at 2 GHz |  | 4.1 dB | 4.6 dB |  |  |
| Gain step, least over the band | 8 dB or more | 10.1 dB | 9.5 dB | 8.5 dB (ss_hot_rhigh) | 8.5 dB (ss_hot_rhigh) |
| Gain step, greatest over the band | 12 dB or less | 10.8 dB | 11.1 dB | 11.5 dB (ff_cold) | 11.8 dB (ff_cold) |
| S11 in high gain, greatest over the band | -8 dB or less | -11.7 dB | -9.2 dB | -11.7 dB (tt) | -8.8 dB (ss_hot_rhigh) |
| S11 in low gain, greatest over the band | -8 dB or less | -10.7 dB | -8.5 dB | -10.5 dB (ss_cold) | -8.1 dB (ss_hot) |
| S22 at 2 GHz, high gain |  | -4.1 dB | -3.6 dB | -3.4 dB (ff_cold) | -3.0 dB (ff_cold) |
| S22 at 2 GHz, low gain |  | -3.5 dB | -3.6 dB | -3.1 dB (ff_cold) | -3.1 dB (ff_cold) |
| Rollett K in high gain, least from 0.1 to 10 GHz | above 1 | 12.2 | 12.5 | 11.3 (ss_hot_rhigh) | 11.4 (ff_cold) |
| Rollett K in low gain, least from 0.1 to 10 GHz | above 1 | 118 | 132 | 85 (ss_hot_rhigh) | 97 (ss_hot_rhigh) |
| Noise figure in high gain, greatest over the band | 3.5 dB or less | 1.64 dB | 1.49 dB | 2.01 dB (ss_hot) | 1.82 dB (ss_hot) |
| Noise figure in low gain, at 2 GHz |  | 3.01 dB | 2.84 dB | 3.50 dB (ss_hot) | 3.29 dB (ss_hot) |
| Noise figure in low gain, greatest over the band |  | 3.12 dB | 2.92 dB | 3.63 dB (ss_hot) | 3.38 dB (ss_hot) |
| Supply current, idle, with the reference | 14 mA or less at tt | 12.4 mA | 12.4 mA |  |  |
| Core current after a slow supply ramp, a late reference or a ramp in low gain | 5 mA or more | 6.18 mA | 6.18 mA | 5.66 mA (ss_cold) | 5.66 mA (ss_cold) |
| Tone gain in high gain, from power-up | 12 dB or more | 14.8 dB | 15.6 dB | 13.4 dB (ss_cold) | 14.0 dB (ss_cold) |
| Tone gain in low gain, from power-up |  | 4.0 dB | 4.6 dB |  |  |
| Settling of the mode change, GAIN_HI falling |  | 1.25 ns | 1.25 ns | 1.50 ns (ss_hot) | 1.50 ns (ss_hot) |

The extracted core loses 0.8 dB of S21 at 2 GHz and 0.15 dB of noise figure against the schematic, mostly through the wiring on D and on the M1 gate (note on the drawn core). The three crossings of `make crossings`, run again with the second band on 2026-12-25 (extracted), are in the note on crossings. There the band-1 step reads 12.07 dB at ff_cold_rlow, 0.07 dB over its ceiling, outside the locked corners, and every other row holds in both bands.

Against the plan's targets at tt, S21 at 2 GHz on the extracted core is 2.7 dB short of 17.5 dB, since Ld went from 3.3 to 2.8 nH for the second band, and S11 in high gain is 3.3 dB short of -15 dB. The buffer takes 5.4 mA against 4.5 mA (see the note Buffer gain and current) and the bias 0.7 mA against 0.3 mA (current budget above). The step, K and the noise figure meet their targets.

### Linearity

The IIP3 rows and the rows that compare the model with the transistors are figures of the real-number model, model/lna.sv, from the model bench of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 0ca824b (2026-12-25), with BAND_HI low. At each corner the bench fits the model to single 2 GHz tones on the extracted core, at -35 and -30 dBm in high gain and -25 and -20 dBm in low gain, and then runs the model in Icarus with two tones at 2.00 and 2.05 GHz (-35 and -25 dBm a tone). The transistor two-tone figures are from `make twotone` on the extracted core at 0ca824b (2026-12-25; note on two tones), the worse of the two IM3 sides at the weaker level, and the compression points from `make compression` at tt on the extracted core at 0ca824b (2026-12-25).

| Figure | Mode | tt | Worst of five | From |
|---|---|---|---|---|
| IIP3, two tones | high gain | -5.62 dBm | -7.88 dBm (ss_hot_rhigh) | model |
| IIP3, two tones | low gain | +3.06 dBm | +0.43 dBm (ss_hot_rhigh) | model |
| IIP3, two tones at -35 dBm a tone | high gain | -5.63 dBm | -7.88 dBm (ss_cold) | extracted core |
| IIP3, two tones at -25 dBm a tone | low gain | +3.16 dBm | +0.47 dBm (ss_hot_rhigh) | extracted core |
| Model less transistors, IIP3 | both | +0.01, -0.10 dB | 0.14 dB at most (ss_hot in low gain) | model and extracted core |
| Model S21 at 2 GHz less the transistors' | both | 0.004, 0.002 dB | 0.006 dB at most | model and extracted core |
| Middle tone level against the cubic fit | high, low gain | 0.45 %, 0.69 % | 0.98 % (ss_hot_rhigh, low gain) | extracted core |
| Input 1 dB compression | high gain | -17.7 dBm | | extracted core |
| Input 1 dB compression | low gain | -8.4 dBm | | extracted core |

`make agreement MODEL_RUNS=build/signoff/lna/spec/model` compares the model's intercepts with the transistor two-tone runs at the five corners in both modes, and every one lies within 1 dB (table in the datasheet). IM3 rises 3.0 to 3.5 dB per dB of drive on the transistors, so the intercept falls as the drive rises and the fit is made where IM3 still rises close to 3 dB per dB. Both modes compress in the buffer. With less gain ahead of the buffer since Ld went to 2.8 nH, the transistor intercepts rose by 1.3 dB in high gain and 0.7 dB in low gain at tt, and the compression points by 1.2 and 1.1 dB. The planted bias fault moves the model's high-gain intercept to -15.10 dBm at tt in the same `.ci/run` (note on the bias fault).

### Strong-input ratings

The rating is the largest input at which every MOS of the core keeps all six of its terminal voltages within the card's 1.6 V and no junction passes 0.4 V forward. From the strong bench of `make strong` at its three corners on 2026-12-24, in 1 dB steps, on the extracted core with the schematic beside it (note on strong input). The target of each mode is its input 1 dB compression at the same corner, from the schematic.

| Corner | High gain, extracted | Schematic | Target | Low gain, extracted | Schematic | Target |
|---|---|---|---|---|---|---|
| tt | -18 dBm | -19 dBm | -19.4 dBm | -7 dBm | -8 dBm | -9.8 dBm |
| ss_cold | -17 dBm | -18 dBm | -20.5 dBm | -4 dBm | -4 dBm | -10.3 dBm |
| ff_cold | -21 dBm | -22 dBm | -18.3 dBm | -10 dBm | -10 dBm | -8.7 dBm |

These ratings were read before the second band, with Lg of 6.7 nH and Ld of 3.3 nH, and band 1 was not run again. Both ratings miss their targets at ff_cold, where D rests high and reaches 1.6 V against the substrate first (pending row strong-rating-ff_cold, note on strong input). `make strong` at ff_cold was run again on the extracted core at 7de2d9e on 2026-12-25, with the power-down switches drawn: high gain -21 dBm (edge -20.4 dBm) against a schematic compression of -17.8 dBm on the same day, and low gain -9 dBm (edge -8.9 dBm) against -8.4 dBm. tt and ss_cold were not run again. The operating limits stay -21 dBm in high gain and -10 dBm in low gain, the worst of the three corners, and the receiver must select low gain before the high-gain rating is passed.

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

From `make noise-sources` at tt on 2026-12-25 (schematic, 0ca824b, BAND_HI low), whose run log lists the output noise density of every device at 2 GHz. The shares below are of the output noise power, where the noise figure is 1.46 dB, and the extracted core reads about 0.15 dB more at 2 GHz.

| Source | Share |
|---|---|
| 50 ohm source at 290 K | 71.4 % |
| Loss of Lg | 10.0 % |
| M1 | 5.9 % |
| M2 | 3.2 % |
| Rd | 2.9 % |
| Loss of Ld | 1.6 % |
| Loss of Ls | 1.3 % |
| M4 | 0.9 % |
| G1 feed (rhigh) | 0.9 % |
| M3 | 0.8 % |
| Mode driver, second inverter | 0.4 % |
| Band switch, capacitor and hold resistor | 0.3 % |

Lg of 5.4 nH in place of 6.7 nH cut its loss's share from 12.4 to 10.0 %, and the lower Rd raised its own from 2.2 to 2.9 %.

## Drawn core

![lna_core](layout/lna_core.png)

The core is drawn by one KLayout script, layout/lna_core.py, from the kit's SG13_dev PCells, in one cell of 327 by 176 um (57,552 um2), decoupling included. The second band's devices went in and the cell shrank by 17.4 % from 338 by 206.1 um (69,662 um2). The script reads every size by instance name from the block files in ip/, so the drawing always follows the schematic. `make gds` builds build/gds/lna_core.gds in about 3 s, and the GDS is never committed. The picture above is made from it by layout/lna_core_png.py (`make layout-png`).

- M1, M2 and M3 stand in one column, with the four-finger replica beside M1 and M2 in the same orientation. Cb is to the left, Cg2 beside M2 with Cbias on it, and the two output capacitors stacked in a column to the right.
- The band capacitor hangs on the D riser in place of the old Cd, with its switch under the plate, so D gains no wire for it. The band short sits above the gain switch in the same N-well, on the VDD_TANK side.
- The pMOS mirror runs along the top under the VDD rail, four rows of four slots in one N-well. Each 96-finger device is four PCells of 24 fingers. The diode fills the middle slot and the replica and the buffer are cross-coupled in the slots beside it, so all three share one centroid. The sink M4 is drawn in two halves with its diode between them.
- The decoupling fills the empty parts of the cell: xcvdd in two rows above Cb, and the follower's xcbuf_left and xcbuf_centre under Cbias and Cg2, whose bottom plates sit on VSS.
- A substrate tie ring surrounds the cell and tie strips run inside it, on all four sides of M1 and M2. The own rule script reads every N+ point within 8.6 um of a tie. There is one VSS net, joined through the cell on wide Metal2.
- Every port is labelled on metal at the cell edge. G, S and D meet the lumped Lg, Ls and Ld outside the cell.

Extraction is capacitance only. Magic's netlist keeps each finger as its own transistor, 1,406 devices, and adds 4.0 pF of wiring in all. The signal nets carry the following (the extracted netlist of the sp bench at tt in the CI run of 0ca824b, 2026-12-25).

| Net | Wiring capacitance | Of which to ground |
|---|---|---|
| G | 18 fF | 11 fF |
| G1 (M1 gate) | 131 fF | 92 fF, mostly the bottom plate of Cb |
| D | 173 fF | 46 fF, with 79 fF to the source of M2 inside its fingers |
| S | 120 fF | 20 fF |
| RF_OUT | 34 fF | 12 fF |
| band_plate | 55 fF | 34 fF |

`signoff run signoff/lna_core.toml` holds the drawn core alone: DRC of the kit's deck with no error, an LVS match (70 devices and 12 ports after parallel fingers merge), and S21 in high gain of at least 12 dB over the band at tt, ss_cold and ff_cold. `make rules` runs the own script, measure/rules.py, which measures two of the kit's rules on the GDS: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide Metal1 to Metal5 and TopMetal2 lines. It also runs the kit's antenna deck on the core on one thread. In the CI run of 0ca824b it read 8.56 um at most for LU.b, no spacing violation and no antenna violation.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, after which it rebuilds the GDS. Each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| r_lg_decimal | R_LG drawn 1.55 um long for 15.5 um, in the schematic and so in the layout | row step_max on the sp bench: a patched copy read a step of 17.2 to 20.7 dB at the five corners |
| band_switch_width | the band switch drawn 17 um wide for 170 um, a dropped digit, in the schematic and so in the layout | row step_min on the sp bench: a patched copy read 6.85 dB at ss_hot_rhigh, with the tank's Q lost in band 1 |
| tie_strip_short | the substrate tie strip above the left half of M4 drawn a tenth of its length | the own rule script: N+ of M4 lies 22.8 um from a tie |
| sink_gate_unswitched | the pull-down of B4 left out of the bias and the drawing, so B4 is the one mirror gate that power-down does not switch | row power_down_idd_tt on the power-down bench: a patched copy read 4.93 uA at tt against 0.53 uA |
| buffer_mirror_width | the buffer's copy of the pMOS mirror drawn 120 um wide, the width of the one-unit copy, for 480 um, in the schematic and so in the layout | row iip3_hg on the model bench: a patched copy read -15.10 dBm at tt, against -5.62 dBm (note on the bias fault) |

The figures are from the `.ci/run` on a fresh clone of 0ca824b (2026-12-25, extracted core). A patched layout must keep the schematic's nets, or LVS fails to match and the extracted netlist loses the inner net names that the power-down bench probes: the first CI run of the second band failed sink_gate_unswitched for that reason, because the fault's patch also took away the EN_B riser that the band select taps. The riser now stands apart from the pull-down in the script.

## Use

The electrical characteristics, pins, external parts, ratings and the use of the real-number model are in the datasheet, doc/datasheet.md. The model, model/lna.sv, is fitted at 2 GHz with ENABLE high and BAND_HI low, so it stands for band 1 alone, and the datasheet says so. The IP has no clocked logic, so no RTL bench, reset test or OpenROAD flow applies. The gain-mode driver is a transistor-level NAND of GAIN_HI and EN with an inverter after it, inside the switch block, and ENABLE has its own buffer of two inverters (ip/enable.spice).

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
| `make datasheet-model` | only the datasheet's model-parameters and model-instance blocks, from the model runs that MODEL_RUNS names (`make model` by default) |
| `make tone`, `make compression`, `make op`, `make noise-sources` | the sweeps and probes quoted above |

`make tt` ends without an error, with the tone bench's middle level 0.73 % and 0.90 % off its cubic fit at tt (taskset to four cores, 6 min 28 s, on 2026-12-24). `.ci/run` installs what CI needs (make and Icarus Verilog from the system's packages where missing, scikit-rf, numpy, matplotlib, pytest and the klayout module in a virtual environment in the clone) and runs `make test`.

### Run time

Each bench's time at tt on one thread, measured by `signoff sim signoff/lna.toml BENCH --corner tt --samples 0 -j 1` on 2026-12-24 and 2026-12-25 on this 8-core machine with other runs sharing it, before the second band:

| Bench | Extracted core | Schematic |
|---|---|---|
| sp, both modes | 11 s | 1.1 s |
| noise, both modes | 10 s | 0.9 s |
| tran | 118 s | 3.3 s |
| model | 132 s | |
| startup | 32 s | 1.2 s |
| power_down | 64 s | 2.5 s |

The sp and package benches now sweep both bands, four sweeps in place of two, and the noise bench adds a high-gain sweep over band 40. The model bench is the exception to one thread: it starts its nine ngspice runs at once, each on one thread, and then runs the model in Icarus. Its 132 s are the wall time of `signoff sim signoff/lna.toml model --corner tt` on 2026-12-24 on the machine unloaded, of which the longest ngspice run took 67 s.

The tran bench powers up on a 1 ns step for 1.5 us, then runs its tone from the operating point on an 8 ps step for 67 ns: 2 GHz in high gain, low gain from 23 ns, high gain again with a 2.35 GHz tone from 44 ns, and BAND_HI high from 49.1 ns. Each part holds twice the post's 20-period gain window and no more. Its post holds the idle supply current of the tone run within 1 % of the powered-up one, so the tone run starts from the state that power-up reaches. On the schematic at tt the band change raised the deck's Newton iterations by 12 % (25,428 to 28,559).

On a fresh clone of 0ca824b with an empty HOME, `.ci/run` took 42 min 5 s on 8 cores on 2026-12-25, with no other run on the machine, and ended SIGNOFF PASS on both configurations with rc 0. The spec rows of signoff/lna.toml took 1526 s of it, its four faults 831 s (the bias fault reruns the model bench at the five corners), the drawn core's configuration about 100 s and the tests 65 s. Before the second band, on a fresh clone of a2aa4d7, it took 33 min 7 s. On two cores, `taskset -c 0,1 .ci/run` on a fresh clone of 0ca824b with an empty HOME took 122 min 47 s on 2026-12-25, against the 100 minutes aimed for, while `make twotone`, `make compression`, `make twotone-b40`, `make strong-b40` and `make crossings` ran on the other six cores. There the spec rows took 4399 s, the four faults 2780 s, the drawn core's configuration about 170 s and the tests 52 s, and it ended SIGNOFF PASS on both configurations with rc 0. Before the power-down and the second band it took 85 min 18 s. The model bench starts one ngspice run a deck, up to the number of cores, at each of the five corners at once.

## Files

| Folder | Contents |
|---|---|
| model/ | the real-number model lna.sv and its testbench for Icarus |
| ip/ | one subcircuit a block: cascode, tank, gain_switch, buffer, bias, decoupling, enable, band_select, lna_core, lna, inductor |
| benches/ | ngspice decks: sp, noise, tran, startup, power_down, wake_tone, tone, compression, op, noise_sources, strong, twotone, package, supply, supply_step, decoupling |
| layout/ | the script that draws lna_core, and the script that makes its picture (committed beside them) |
| sweeps/ | configurations for runs outside CI: crossings, strong input and two tones in both bands, the package's sweeps, the tone through the wake-up |
| measure/ | Touchstone reduction, noise figure, DFT, cubic fit, compression, two-tone intercept, terminal stress, transient measurement and the own layout rules |
| tests/ | pytest tests of the measurement code, with their decks in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the whole LNA and of the drawn core, the locked limits and the pending list |
| doc/ | the datasheet with its generator and plots in doc/datasheet/, the design review table and doc/notes/, one note per design failure |
