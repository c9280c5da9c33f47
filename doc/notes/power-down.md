# Power-down and wake-up

ENABLE low turns the whole IP off. The pin drives two inverters (ip/enable.spice) that make EN and EN_B, and an off nMOS puts its drain diffusion on the pin as antenna protection, as on GAIN_HI. In the bias (ip/bias.spice) a transmission gate joins IBIAS to the gates of the reference mirror, and EN_B pulls those gates to VSS while the gate is open. The diode's drain stays on IBIAS, so the switch carries no DC current and the mirror ratio does not depend on it. A pMOS lifts the gate of the pMOS mirror to VDD, which cuts every branch it feeds, and nMOS switches pull the replica, the M2 gate level and B4 to VSS, so the gates of M1 and M2 follow through their rhigh feeds and M4 goes off at once. The first inverter of the mode driver became a NAND of GAIN_HI and EN, so the IP sits in low gain while ENABLE is low. The switches hang on bias nodes only, never on G1, G2 or D.

ENABLE high releases every switch. The reference then charges the mirror gates through the transmission gate, the mirror brings up the replica and B4 within about 50 ns, and the M1 gate follows through its feed and Cb. Nothing else holds the bias, so no start-up circuit was added.

## Bench

benches/power_down.sp wires lna_core with the lumped Lg, Ls and Ld, the pads on a supply of their own, and every supply pin of the IP on one source, so that its current is the IP's. The follower's drain has its own ammeter. IBIAS comes from a pMOS mirror of 50 uA on its own supply at the corner's VDD, because an ideal current source into the released pin would give ngspice a false operating point. ENABLE falls at 0.1 us, stays low for 5.5 us and rises again, and the record runs 2 us more on a 5 ns step. measure/power_down.py reads the currents as means over 5.1 to 5.5 us after the fall. It reads the wake-up as the time from the rise until the core current in Ls, the buffer current and the M1 gate each stay within 5 % of their means over the record's last 100 ns, and it fails if any of them still moves by more than 1 % over the last 200 ns. After the transient the bench holds ENABLE low and reads S21 over the band.

## Wake-up too slow with the first feed

The first cut kept the 15.7 kohm feed of the M1 gate. `signoff sim signoff/lna.toml power_down --corner tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --schematic` on 2026-12-25 read a wake-up of 728 ns at tt, 866 ns at ss_hot_rhigh and 967 ns at ff_cold against the 1 us row, each set by the core current.

### Cause

The replica is back within 50 ns of the rise, but the M1 gate charges Cb (8.4 pF) through the feed, a time constant near 150 ns at tt and 185 ns at ff_cold, where rhigh is highest. The core current comes within 5 % only once the gate is within about 4 mV of its final 0.51 V, which takes near five time constants.

### Fix

Two changes were tried on the schematic at the five corners (same command, 2026-12-25):

| Change | Wake-up, worst | S11 in high gain, worst | Noise figure in high gain, worst |
|---|---|---|---|
| none (15.7 kohm, Cb 8.4 pF) | 967 ns (ff_cold) | -12.35 dB | 1.780 dB |
| Cb of 60 by 60 um (5.4 pF) | 653 ns (ff_cold) | -10.72 dB | 1.781 dB |
| feed of 10.5 kohm (rhigh 7 um long) | 660 ns (ff_cold) | -12.44 dB | 1.820 dB |

A smaller Cb moves the input resonance up and cost 1.6 to 2.3 dB of S11 margin. The shorter feed adds 0.04 dB of noise figure at ss_hot and leaves the match alone, so the feed is now 10.5 kohm. At res bcs and 85 C it falls to about 7 kohm, under the 10 kohm that the first noise budget set for every feed, and the noise bench shows what that costs.

## On the extracted core

From the power-down bench of the `signoff run signoff/lna.toml` of `.ci/run` on a fresh clone of 7de2d9e (2026-12-25, extracted core):

| Corner | VDD current, off | IBIAS, off | Wake-up | Core current | Buffer current | M1 gate | S21 off, greatest |
|---|---|---|---|---|---|---|---|
| tt | 0.522 uA | 0.0031 uA | 515 ns | 515 ns | 91 ns | 327 ns | -43.3 dB |
| ss_hot | 0.279 uA | 0.0104 uA | 366 ns | 366 ns | 103 ns | 232 ns | -43.7 dB |
| ss_hot_rhigh | 0.279 uA | 0.0104 uA | 610 ns | 610 ns | 103 ns | 388 ns | -41.7 dB |
| ss_cold | 0.113 uA | 0.00002 uA | 436 ns | 436 ns | 93 ns | 263 ns | -46.0 dB |
| ff_cold | 1.199 uA | 0.0004 uA | 676 ns | 676 ns | 81 ns | 425 ns | -43.5 dB |

The decoupling's gate leakage, 0.41 uA at tt and 1.14 uA at ff_cold on the schematic, is most of the current in power-down. S21 while powered down reads -58 to -62 dB on the schematic and 15 to 17 dB more on the extracted core, where wiring couples the input to D and RF_OUT. Every row holds with room at every corner, and the wake-up is set by the core current everywhere.

The record, power_down.txt, holds the ENABLE drive, the supply, buffer, core and IBIAS currents and the M1 gate on the coarse step, so that a model of the wake-up can be fitted to it without a tone run.

## Tone through the wake-up

`make wake-tone` runs benches/wake_tone.sp at tt. The IP starts powered down with the reference on, ENABLE rises at 20 ns, and a -40 dBm tone at 2 GHz starts 20 ns before its window, which is the 20 periods from 1 us after the rise. Before the tone the time step is left to grow, and a tighter truncation-error bound (trtol of 1) keeps more than 50 points in each period of the tone. A second run from the operating point gives the final gain over a window of the same length. On 2026-12-25 the extracted core read 16.032 dB at 1 us against 16.034 dB, 0.002 dB apart, and the run took 8 min 22 s on one thread. The schematic read 0.001 dB apart.

## Planted fault

sink_gate_unswitched leaves the pull-down of B4 out of the bias and out of the drawing, so the sink's mirror gate is the one bias node that power-down does not switch. B4 then sinks only through the sink's diode, and M4 keeps conducting below threshold under the follower. Row power_down_idd_tt reads 4.92 uA at tt against 0.52 uA (the same CI run). The other rows still hold, so only the row at tt catches it.

A first choice, the old diode via of the reference left in the drawing alone, put the layout out of step with the schematic. A `signoff sim` of that copy found no net g1 to probe, because the extracted nets carry their schematic names only where the layout matches, and the bench probes the M1 gate by name. The fault was therefore made a slip in both views.
