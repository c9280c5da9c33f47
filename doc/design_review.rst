Design review
=============

The plan was reviewed before design work, by hand calculation from the kit's data, and again later by reading the plan and the specification. Each finding below names its failing case, how severe it was, what was changed and the test or run that covers it. Figures come from the review's hand calculations unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gm budgeted without the Miller part of Cgd. At 4 mA, Cin is near 1.5 pF and S21 falls to 8 to 11.6 dB at ss_hot.
     - high
     - Gm = gm1/(2 w0 Rs Cin) with Cin = Cgs + (1 + gm1/gm2) Cgd. Core current raised to 6 mA, S21 target 17.5 dB at tt.
     - Rows s21_hg and main at every corner, met on the schematic with 15.3 dB least (ss_cold, `make corners` on 2026-12-24). The op bench gives the operating point of M1 at tt (Id, gm, Cgs, Cgd) in the README.
   * - A 2.5 mA buffer clips at 125 mV into 50 ohm, so the high-gain IIP3 falls to -11.7 to -12.5 dBm.
     - high
     - Buffer raised to 4.5 mA. M1 must reach -8 dBm on its own. Total budget 10.8 mA against 14 mA.
     - The tone bench at tt in both modes, its intercept estimates in the README (-7.3 dBm in high gain, `make tone` on 2026-12-24, schematic). Rows iip3_hg and iip3_lg from the model, -9.66 dBm least in high gain (ss_hot_rhigh, `signoff run signoff/lna.toml` on 2026-12-24, fitted on the extracted core). The buffer sets compression in both modes (note on buffer compression).
   * - Gain step budgeted at band centre, while the loss of Ld does not scale with rsil. With rsil 35 % high at 85 C the step at 2.1 GHz is 7.6 dB. The first corner set hid the rsil extremes.
     - high
     - Corner ss_hot_rhigh (res wcs at 85 C) added, ss_cold takes res bcs at -40 C. Step budgeted at both band edges with R_LG plus Ron near 35 to 40 ohm. The sp grid holds 1.8 and 2.1 GHz.
     - Rows step_min and step_max at all five corners, met on the schematic from 8.6 dB (ss_hot_rhigh) to 11.4 dB (ss_cold), `make corners` on 2026-12-24. At the three crossings the step runs from 8.08 dB (ff_hot_rhigh) to 11.65 dB (ff_cold_rlow), `make crossings` (note on crossings).
   * - Rows stated on extracted transistors would keep running on the schematic once the core is drawn.
     - high
     - The drawn core gets its layout key in the sign-off configuration, and its schematic loses the estimated wire loads.
     - signoff/lna.toml names build/gds/lna_core.gds as the layout of lna_core, so every row simulates the extracted core. The README gives the extracted figure of every row beside the schematic one.
   * - A diode replica sits at Vds = Vgs while M1 sits near 0.35 V, so M1 runs 15 to 25 % low. A M2 gate set by the reference times an rhigh leaves 0.23 V across M1 at ss_hot.
     - medium
     - Cascoded replica with a scaled source resistor. The M2 gate comes from a ratio of like resistors or from the replica.
     - The tran bench prints the core current at every corner. It reads 5.66 to 6.31 mA on the schematic (`make corners` on 2026-12-24).
   * - The cubic fit rested on a 0.06 dB difference, so IIP3 was uncertain by about 0.7 dB.
     - medium
     - Three levels per mode, coefficients that agree within 10 % or the bench fails, step of a 200th of the period, reltol 1e-5.
     - The tone bench and its test on a synthetic cubic. The levels now sit where IM3 rises close to 3 dB per dB (-35, -32.5 and -30 dBm in high gain, -25, -22.5 and -20 dBm in low gain), and the fit takes the outer two. The middle level lies 0.73 % and 0.90 % from the fit at tt (`signoff sim signoff/lna.toml tone --corner tt` on 2026-12-24, extracted core), and 1.7 % at most over the five corners in the model bench. At the earlier levels, 16 to 6 dB below compression, the pairs differed by 16 to 18 % because the buffer compresses like a clipper. The transistor two-tone run, `make twotone`, gives the intercept at five corners (note on two tones).
   * - The noise figure was referred to the wrong temperature. temp= on the source does not hold it at 290 K, and a noisy load adds 3 dB.
     - medium
     - The source resistor gets dtemp of 16.85 C less the circuit temperature, and the load is noiseless.
     - The matched-pad test through the bench's own noise path, 6.73 dB at 85 C and 5.33 dB at -40 C.
   * - The noise after M1 was under-budgeted at 0.3 dB. The tank, M2, the buffer and a 5 kohm feed add about 0.46 dB.
     - low
     - Subtotal budgeted at 0.5 dB, rhigh feeds of 10 kohm or more.
     - The noise bench at every corner (1.25 to 1.80 dB on the schematic, `make corners` on 2026-12-24), and its largest contributors at tt in the README. The M1 gate feed was later cut to 10.5 kohm, about 7 kohm at res bcs and 85 C, so that the wake-up from power-down meets its row; it added 0.04 dB at ss_hot on the schematic (note on power-down).
   * - A real cubic coefficient taken from gain compression reads only the part of the third-order term that is in phase with the linear one. With the second harmonic returning through Ls, IIP3 can read 2.5 dB high.
     - high
     - The tone fit is complex: a1 and a3 are fitted in magnitude and phase, and the intercept takes the magnitude of a3. The model will take that magnitude.
     - The tone bench's test on a synthetic cubic with a3 at 56 degrees from a1. In `make tone` on 2026-12-24 (schematic) a3 lies within 11 degrees of anti-phase in both modes, because the buffer, not M1, compresses first. `make agreement` holds the model's intercept to the transistor two-tone run of `make twotone` within 1 dB at all five corners in both modes, and the largest difference is 0.13 dB (ff_cold, high gain, 2026-12-24, extracted core).
   * - A linear-plus-cubic model loses its output at strong inputs, and returns inverted above the intercept, where the amplifier clips.
     - medium
     - The model clamps the polynomial's input 0.2 % under its turning point, or at the measured clipping level where the coefficient is expansive, and its bench gets a strong-tone case that requires a non-falling output.
     - The model bench's strong-tone case, the model's output 10 dB above its own input 1 dB compression against that at compression, rises 2.98 dB at every corner (goals on strong_rise_hg and strong_rise_lg). tests/test_model.py covers the clamp and a tone far above it.

Review of the first cut
-----------------------

The first cut was reviewed by simulation of the schematic (the five corners, the three crossings, a slow power-up, strong tones, two tones and 30 mismatch samples), and the revised plan was reviewed again before the repairs. No locked row failed in those runs. The rows below give each fault that a run showed, with the run that now covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A strong tone in high gain swings D from near ground to above 2 V (-10 dBm at tt), so M2 and M3 pass the card's 1.6 V limits and the drain junction of M2 forward-biases at 0 dBm.
     - high
     - The amplifier is rated. The strong-input bench finds, per mode and corner, the largest input at which every MOS of the core keeps its six terminal voltages within 1.6 V and no junction passes 0.4 V forward. The target of each mode is its own input 1 dB compression.
     - `make strong` at tt, ss_cold and ff_cold (note on strong input). Ratings meet their targets at tt (-19 dBm in high gain, -8 dBm in low gain) and ss_cold, and miss at ff_cold, where D reaches 1.6 V against the substrate first (-22 dBm against -18.3 dBm in high gain, -10 dBm against -8.7 dBm in low gain, on the schematic). The extracted core reads -21 and -10 dBm there. The miss stands in the pending list as strong-rating-ff_cold.
   * - In high gain the off gain switch follows D through R_LG above its well. At -10 dBm its branch peaks 0.69 V over VDD and its channel carries 0.9 mA mean.
     - high
     - The switch is held to the high-gain rating rather than to any input. Up to the rating it must neither conduct nor forward-bias a junction.
     - `make strong`: at each corner's high-gain rating the channel carries 40 uA peak at most (tt) and the drain junction stays under 0.4 V forward. At ss_cold the drain junction sets the high-gain rating, 2.5 dB above its target. The -10 dBm case reads as in the review, past the rating.
   * - The high-gain intercept was thin at ss_hot_rhigh (-9.5 dBm at -35 dBm a tone, -12.8 dBm at -25 dBm), and IM3 rises faster than 3 dB per dB.
     - medium
     - The transistor two-tone bench runs at all five corners in both modes, at -35 and -30 dBm a tone in high gain and -25 and -20 dBm in low gain. The buffer must keep the high-gain intercept at -10 dBm or better at -35 dBm a tone. The model's cubic is to be fitted at -35 dBm a tone or lower.
     - `make twotone` (note on two tones, transistor level): -9.74 dBm least, from the upper IM3 at ss_hot_rhigh, with the buffer unchanged. IM3 rises 3.1 to 3.6 dB per dB. Rows iip3_hg and iip3_lg from the model, fitted at -35 and -30 dBm in high gain, -9.66 dBm least (ss_hot_rhigh).
   * - No switch arrangement keeps the off branch inside the rails at -10 dBm in high gain, and D passes 1.6 V at -20 dBm at ff_cold.
     - high
     - The strong-input target became a rating per mode and corner, stated as the operating limit. No limiter was added, so no limiter review was needed.
     - `make strong`, as for the first row above.
   * - The one-finger replica and its copy spread the current under mismatch. 30 samples at tt gave a core current sigma of 0.40 mA and a supply current sigma of 0.71 mA, up to 13.56 mA.
     - medium
     - Replica of four fingers at 200 uA from a one-to-four mirror of long devices. The copy is gone, because the pMOS diode of that mirror does its work. The buffer's diode has eight fingers at 200 uA.
     - `make mismatch` (tran bench, ten samples at tt): core sigma 0.26 mA, supply current 11.69 to 12.80 mA, sigma 0.44 mA. Row s21_hg_mismatch, 16.34 dB least at tt. Note on the bias replica.
   * - The bias held itself up, with a zero-current state removed only by a 30 kohm rhigh, and no row showed its start-up.
     - medium
     - Every bias current now comes from the reference through mirrors, so no loop is left and the rhigh is gone. Row startup reads the core current after a 10 us supply ramp, with the reference on time and 5 us late.
     - Row startup at every corner, 5.66 mA least (ss_cold, `make corners`). The three crossings give 6.20 mA or more (`make crossings`). Note on power-up.
   * - A model bench that exits on a failed fit would turn the planted bias fault into a crash, which counts as no catch.
     - high
     - The model is fitted from its two stated levels. A third level is compared and printed as a figure under a goal of the project, never by an exit.
     - The bias fault buffer_mirror_width in CI. A patched copy completes and prints -16.65 dBm in high gain at tt (note on the bias fault). The middle level lies 0.2 to 1.7 % from the fit over the five corners, under the goal of 10 %.
   * - More replica fingers on the same 50 uA would cut the core current by the number of fingers (1.45 mA with four).
     - high
     - Four fingers at four times 50 uA from the one-to-four mirror. The bias grows from 0.2 mA to about 0.7 mA.
     - Row startup and the core current of the tran bench at every corner (5.66 to 6.31 mA, `make corners`). The budget table in the README.
   * - CI on the extracted core has little time to spare. The tran bench scaled from the schematic takes about 17 min a corner.
     - medium
     - Fine steps inside tone windows only, faults aimed at the shortest bench, extraction of capacitance only, and each bench's time on the extracted core measured and stated.
     - The tran bench powers up on a 1 ns step and runs its tone from the operating point on an 8 ps step, after its post checks that the two idle currents agree within 1 %. On the extracted core it takes about 2 min a corner. The layout fault is caught by the own rule script, and the R_LG fault by the sp bench. The README states each bench's time and CI's.
   * - The corner work and the layout did not fit one stage of work.
     - medium
     - The circuit is closed on the schematic first. The drawing, extraction, rule script and faults follow.
     - The drawing, its configuration, the rule script and the two faults landed together, after the corners were closed on the schematic.
   * - The gain step reached 11.71 to 11.74 dB at -40 C, 1.32 V and res bcs with fast devices.
     - low
     - None needed on the schematic, where R_LG of 42.4 ohm kept the step 0.08 dB above its floor at the hot fast crossings. After extraction R_LG became 39.8 ohm and Cd 0.49 pF (note on the drawn core).
     - `make crossings` on the schematic: 11.65 dB at ff_cold_rlow and 8.08 dB at ff_hot_rhigh. The fs devices were not run. Note on crossings.
   * - A mode change with no tone puts 13 to 16 mV peak on RF_OUT.
     - low
     - None. The step is a settling transient of the tank, and no row bounds it.
     - A one-off copy of the tran bench at tt with no tone, on 2026-12-24 (schematic): RF_OUT moved by +13.3 mV and -9.6 mV peak within 0.5 ns of the change to low gain. The change back to high gain was not run.
   * - The replica source resistor is scaled to the 2 GHz loss of Ls, not to its DC resistance.
     - low
     - The lumped Ls of the specification has a fixed series loss of 1.13 ohm, so its DC and 2 GHz resistances are the same here. The README states the DC resistance of Ls that the bias assumes.
     - The README's pin and inductor notes. Nothing runs a different Ls.
   * - In low gain the buffer clips too. The step shrinks to 4.5 dB at -10 dBm, and at 0 dBm the supply current rectifies to 23 mA.
     - low
     - None. The low-gain rating bounds the input.
     - `make strong`: the low-gain rating is -8 dBm at tt and -10 dBm at ff_cold, below the levels of the finding. The step and the supply current at those levels were not read again.
   * - With the reference up before the supply, the core current overshot to 7.77 mA at ff_cold during the ramp.
     - low
     - The reference now reaches the core only through the pMOS mirror, which has no current until the supply is up.
     - A one-off copy of the startup bench at ff_cold with the reference at 50 uA from the start, on 2026-12-24 (schematic): the core current never rose above its final 6.34 mA. Row startup covers a reference that is on time or late.
   * - A ground shared by Ls and the IP makes the amplifier oscillate: with 1 nH and 0.1 ohm on VDD and on the whole ground, Ls included, S11 in high gain rose from -11.5 to +8.6 dB and a 20 ohm source made it oscillate at 1.985 GHz (extracted, tt).
     - high
     - Ls returns to the board's ground on its own, never through VSS. The README and the datasheet say so, and the package bench is built that way.
     - Rows package_mu_hg and package_mu_lg on the package bench at every corner, in CI on the extracted core. `signoff sim signoff/lna.toml package supply` on 2026-12-24 (extracted, five corners) read mu of 1.033 or more over 0.1 to 10 GHz in both modes (note on the package).
   * - Bond wires on VDD and VSS still left K under 1: 0.79 at ff_cold with Ls on its own and 1 nH on each of VDD and VSS (schematic).
     - high
     - Damped pMOS decoupling on the die: 20 pF with 2.3 ohm of rsil on VDD, 40 pF with 2.9 ohm on VDD_BUF. The package bench puts 0.5 nH and 0.1 ohm on every supply and ground pin, and the datasheet gives 0.5 nH as the bond wire on the supply pins.
     - The package rows at every corner in CI, on the extracted core. In the run above, mu above 0.5 GHz was 1.155 or more, S11 -12.5 dB or less in high gain and -16.1 dB or less in low gain, S21 in high gain 14.38 dB or more. `make ground-inductance` (extracted, ff_cold) kept mu above 1 up to 3 nH on VSS, against the goal of 1 nH.
   * - Undamped decoupling resonates with the bond wires: 100 pF with 2 nH made a supply resonance at 0.39 GHz with K of -4.9 (extracted).
     - medium
     - Each capacitor has a series rsil chosen on the package bench by the least mu over the five corners, which gives the supply loops a Q near 2.8 on VDD and 1.6 on VDD_BUF by hand estimate. The channel is 1 um long, so its own resistance stays under the rsil (decoupling bench).
     - `make supply-step` (extracted, tt and ff_cold, 2026-12-24): a 50 mV step on the board's VDD with a 20 ohm source decays by 56 to 62 dB in 8 ns, with no supply ring; high gain rings at the tank's 1.97 GHz for 1.3 to 1.9 ns. The decoupling bench gives each capacitor's rsil and channel resistance at the five corners (note on the package).
   * - Supply rejection is near 0 dB in band: -2.4 dB from VDD to RF_OUT at 2 GHz in high gain at tt with an ideal supply, +10.6 dB through unbypassed bond wires (extracted).
     - medium
     - The follower has its own supply pin (VDD_BUF) and both supplies have damped decoupling on the die. Ld sits on the board's VDD, so ripple is measured from the die's VDD and VDD_BUF pins.
     - The supply bench in CI at every corner, stretch rows supply_rejection_hg and supply_rejection_lg. Not met: on the extracted core both pins together read +1.8 to +4.1 dB in high gain and -7.3 to -12.9 dB in low gain against the goal of -10 dB (`signoff sim signoff/lna.toml package supply`, 2026-12-24). The die's VSS bounces with the decoupling's return current; a ground wire of the decoupling's own met the goal on the schematic but cost stability and match. Both rows stand in signoff/pending (note on reference and supply).
   * - Current and gain follow the reference one to one: 60 uA at tt gave 14.45 mA of supply current, 40 uA at ss_cold 4.60 mA of core current (extracted).
     - medium
     - The reference is specified at 50 uA within 10 %, in the README and the datasheet, with own rows at the ends of that range.
     - Rows idd_iref_high (55 uA, tt), s21_hg_iref_low, nf_hg_iref_low and startup_iref_low (45 uA, ss_hot and ss_cold), in CI on the extracted core. `signoff sim signoff/lna.toml startup --corner tt --at iref=55u` read 13.39 mA (extracted, 2026-12-24); the 45 uA figures are in the note on reference and supply.
   * - Metal1 carried 1.8 times its current density where the sink's VSS bus was broken by two B4 crossings, and one bonded VSS pin would have sent the whole sink current through the tie ring.
     - high
     - The bus runs unbroken on Metal2 to Metal4, with B4 crossing on Metal1 and Metal5. A Metal2 and Metal3 corridor joins the ground trunk to the sink bus, so there is one VSS net inside the cell, and both VSS pins were widened.
     - The note on the drawn core gives the worst ratio of every path by hand: 0.78 on D, 0.67 on S, under 0.05 on VDD, 0.48 on VDD_BUF, 0.54 from the follower to the sink and 0.22 on VSS (0.38 in the source stripes of M4). DRC and LVS of `signoff run signoff/lna_core.toml` pass with the changes. No tool checks current density.
   * - The M1 gate strap, a Metal1 bar 0.26 um wide and about 60 um long fed from one end, adds about 8 ohm at the gates, which capacitance-only extraction hides (about 0.5 dB of noise figure).
     - high
     - The strap is 2 um wide and fed from both ends, its right end on TopMetal1 over the S bus.
     - The hand estimate in the note on the drawn core: 0.36 ohm seen by the devices. The wider strap added 20 fF to G1 and cost 0.08 dB of S21 on the extracted core. No run shows the resistance, since extraction holds none.
   * - The gates driven from GAIN_HI hung on a 104 um Metal4 line at an antenna ratio near 906 against 200, and signoff runs no antenna rules.
     - medium
     - A protection diode on every gate net driven from a pin: the drain of M2 on D, the drain of xmreference on IBIAS, and an off nMOS whose drain sits on GAIN_HI, in the layout and in the schematic; and an own antenna check in `make rules`. Kit dantennas were tried first but stall ngspice transients at 85 C (note on the drawn core).
     - `make rules` runs the kit's antenna deck on the core on one thread and fails on any violation or on a report that is missing, unreadable or stale; it read no violation on 2026-12-24, and tests of measure/antenna.py cover its reading of the report. The startup bench ends at all five corners with the protection as drawn.
   * - The replica and the sink diode had no dummies and sat off-centre: the sink diode 49 um from the centroid of M4, the four pMOS mirror units 84 to 108 um apart.
     - medium
     - Off dummy fingers at both ends of the replica devices and of the sink diode. M4 is drawn in two halves with the diode and its dummies between them. The pMOS mirror has the diode in the middle slot and the replica and the buffer cross-coupled in the two slots beside it, so all three share one centroid; the cascode level's source, a bias only, stands at the end.
     - DRC, LVS, `make rules` and `signoff run signoff/lna_core.toml` passed on 2026-12-24 with the new drawing, and its least S21 in high gain stayed 14.40 dB (extracted). The kit's MOS card has its length-of-diffusion terms at zero, so no simulation shows the gain in matching (note on the drawn core).
   * - No tie stood between the cascode and the follower: M3's active lay 0.74 um from M2's.
     - medium
     - Substrate tie strips on all four sides of M1 and M2, one of them between M2 and M3, which moved up by 0.9 um.
     - `make rules` (LU.b) and the planted fault tie_strip_short, which cuts the sink's tie strip and is caught by the own rule script (22.8 um from a tie on a patched copy, 2026-12-24).
   * - A wake-up bench with a 2 GHz tone through 1.2 to 1.5 us would take 40 to 50 minutes a corner on the extracted core, 10 to 12 CPU-hours with its fault and model fits.
     - high
     - The power-down bench reads the wake-up on a 5 ns step without a tone, from the core and buffer currents and the M1 gate, and a short tone window at 1 us confirms it once at tt outside CI (`make wake-tone`).
     - Row wake_up at every corner in CI, on the extracted core: 366 to 676 ns, worst at ff_cold (`signoff sim signoff/lna.toml power_down`, five corners, 2026-12-25). The power-down bench takes about 4.5 minutes for its five corners run at once. The feed of the M1 gate was cut from 15.7 to 10.5 kohm for it (note on power-down).
   * - nMOS decoupling would break the 1 uA power-down row (about 1.3 uA for 40 pF at tt), and 40 pF of MIM takes 26,700 um2.
     - medium
     - pMOS decoupling, 1 um channels, drawn into the empty parts of the cell first; the cell stays 69,662 um2.
     - The decoupling bench (`signoff sim sweeps/package.toml decoupling`, schematic, 2026-12-24): 0.41 uA of gate leakage at tt for both capacitors, 1.14 uA at ff_cold. Rows power_down_idd_tt and power_down_idd on the power-down bench, in CI on the extracted core: 0.52 uA at tt and 1.20 uA at ff_cold with ENABLE low, the decoupling included (`signoff sim signoff/lna.toml power_down`, five corners, 2026-12-25).
   * - With IBIAS fed from its own supply, a power-down row on VDD alone would miss a reference diode that still sinks 50 uA.
     - medium
     - The reference's gates go to VSS through a switch while a transmission gate parts them from IBIAS, so the pin sinks nothing. Row power_down_ibias holds the pin current to 1 uA with the reference on its own supply at the corner's VDD.
     - Row power_down_ibias at every corner in CI, on the extracted core: 0.010 uA at most (ss_hot and ss_hot_rhigh), in the same run.
   * - The package bench had Ld on the die's VDD, which no off-chip Ld has, so its figures would not be a board's.
     - medium
     - Ld's supply end sits on the board's VDD with the board's decoupling, in benches/package.spice and in the datasheet. Supply rejection is driven at the die's supply pins.
     - The package and supply benches, in CI at every corner on the extracted core.
   * - With Ld on the board the tank returned partly through the board and partly through the die's VDD, and the follower's drain current shared that bond wire: mu 0.86 at tt and 0.81 at ff_cold near 2.15 GHz in high gain (extracted).
     - high
     - Two new supply pins: VDD_TANK, bonded beside Ld's supply end, returns Rd, Cd and the gain switch, so the tank's three parts meet at one board node; VDD_BUF carries the follower's drain alone with its own decoupling. Neither pin alone was enough (scratch runs in the note on the package).
     - Rows package_mu_hg and package_mu_lg: least mu above 0.5 GHz 1.155 in high gain at ff_cold near 2.23 GHz and 1.130 in low gain on the extracted core (`signoff sim signoff/lna.toml package supply`, 2026-12-24).
   * - Lowering Ld for the second band would narrow the band-1 step: with Ld at 2.5 nH and Rp held, the high-gain Q rises from 2.7 to 3.6 and the step at ss_hot_rhigh falls to 7.7 to 8.3 dB by hand estimate.
     - high
     - No fixed Cd, Ld of 2.8 nH, Rd cut with it, and a band-switched low-gain branch (6.8 ohm longer in band 40, shorted from the VDD_TANK side in band 1). The tank was budgeted on the schematic at ss_hot_rhigh, ss_cold and ff_cold with 0 to 0.4 pF added on D, then set on the extracted core, where Lg went to 5.4 nH to centre the match between the bands (note on the second band).
     - Rows step_min, step_max, step_min_b40 and step_max_b40 at every corner in CI on the extracted core: 8.50 to 11.51 dB in band 1 and 9.22 to 11.09 dB in band 40, a margin of 0.49 dB at least (`.ci/run` on a fresh clone of 0ca824b, 2026-12-25).
   * - Clamps on the turning point, rounded for print, stopped the model at four corners.
     - high
     - Clamps 0.2 % under it; the generator checks each printed set.
     - tests/test_published_model.py runs each printed set in Icarus.
   * - Documents gave band-1 ground-wire and 50 uA package figures, and one direction of each settling, as general.
     - medium
     - Rows name band, reference and direction; band-40 failures are stated.
     - `make ground-inductance` of 2026-12-26; the model bench reads both mode changes.
