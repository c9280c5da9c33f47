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
     - The noise bench at every corner (1.25 to 1.80 dB on the schematic, `make corners` on 2026-12-24), and its largest contributors at tt in the README.
   * - A real cubic coefficient taken from gain compression reads only the part of the third-order term that is in phase with the linear one. With the second harmonic returning through Ls, IIP3 can read 2.5 dB high.
     - high
     - The tone fit is complex: a1 and a3 are fitted in magnitude and phase, and the intercept takes the magnitude of a3. The model will take that magnitude.
     - The tone bench's test on a synthetic cubic with a3 at 56 degrees from a1. In `make tone` on 2026-12-24 (schematic) a3 lies within 11 degrees of anti-phase in both modes, because the buffer, not M1, compresses first. `make agreement` holds the model's intercept to the transistor two-tone run of `make twotone` within 1 dB at all five corners in both modes, and the largest difference is 0.13 dB (ff_cold, high gain, 2026-12-24, extracted core).
   * - A linear-plus-cubic model loses its output at strong inputs, and returns inverted above the intercept, where the amplifier clips.
     - medium
     - The model clamps the polynomial's input at its turning point, or at the measured clipping level where the coefficient is expansive, and its bench gets a strong-tone case that requires a non-falling output.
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
