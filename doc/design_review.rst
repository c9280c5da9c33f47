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
     - The tone bench at tt in both modes, its intercept estimates in the README (-7.2 dBm in high gain, `make tone` on 2026-12-24, schematic). Rows iip3_hg and iip3_lg once the model exists. The buffer sets compression in both modes (note on buffer compression).
   * - Gain step budgeted at band centre, while the loss of Ld does not scale with rsil. With rsil 35 % high at 85 C the step at 2.1 GHz is 7.6 dB. The first corner set hid the rsil extremes.
     - high
     - Corner ss_hot_rhigh (res wcs at 85 C) added, ss_cold takes res bcs at -40 C. Step budgeted at both band edges with R_LG plus Ron near 35 to 40 ohm. The sp grid holds 1.8 and 2.1 GHz.
     - Rows step_min and step_max at all five corners, met on the schematic from 8.6 dB (ss_hot_rhigh) to 11.4 dB (ss_cold), `make corners` on 2026-12-24. The crossing runs are not run yet (pending row crossings).
   * - Rows stated on extracted transistors would keep running on the schematic once the core is drawn.
     - high
     - The drawn core gets its layout key in the sign-off configuration. Until then the pending list carries lna_core-layout and every figure is labelled schematic.
     - The pending row lna_core-layout. Every figure in the README says schematic.
   * - A diode replica sits at Vds = Vgs while M1 sits near 0.35 V, so M1 runs 15 to 25 % low. A M2 gate set by the reference times an rhigh leaves 0.23 V across M1 at ss_hot.
     - medium
     - Cascoded replica with a scaled source resistor. The M2 gate comes from a ratio of like resistors or from the replica.
     - The tran bench prints the core current at every corner. It reads 5.72 to 6.15 mA on the schematic (`make corners` on 2026-12-24).
   * - The cubic fit rested on a 0.06 dB difference, so IIP3 was uncertain by about 0.7 dB.
     - medium
     - Three levels per mode, coefficients that agree within 10 % or the bench fails, step of a 200th of the period, reltol 1e-5.
     - The tone bench and its test on a synthetic cubic. In `make tone` on 2026-12-24 (schematic) the pairs differ by 16 to 19 %, above the 10 % limit, because the buffer compresses like a clipper (pending row tone-spread). The transistor two-tone run is not run yet.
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
     - The tone bench's test on a synthetic cubic with a3 at 56 degrees from a1. In `make tone` on 2026-12-24 (schematic) a3 lies within 11 degrees of anti-phase in both modes, because the buffer, not M1, compresses first. The two-tone check held to 1 dB at tt, ss_cold and ff_cold is not run yet (pending row two-tone).
   * - A linear-plus-cubic model loses its output at strong inputs, and returns inverted above the intercept, where the amplifier clips.
     - medium
     - The model clamps the polynomial's input at its turning point, or at the measured clipping level where the coefficient is expansive, and its bench gets a strong-tone case that requires a non-falling output.
     - Not built yet: the model and its bench are open items on the pending list.
