# Buffer gain and current

## Gain of 0.45 instead of 0.65

The first buffer gave a voltage gain near 0.45 into 50 ohm, in a buffer bench of the first cut at tt (schematic, not kept). The output swing reached the gate of M4 through its Cgd, and the sink then loaded the output. An 8.4 pF cap_cmim from B4 to ground holds the M4 gate at AC ground. The gain is now 0.63 (-4.1 dB from D to RF_OUT), in a one-off probe of the tone bench at tt on 2026-12-24 (schematic).

In the first cut the bypass was charged by the 50 uA reference alone, so the buffer needed about 100 ns to bias up after the supply ramp (tran bench at tt, schematic). The diode now carries 200 uA.

## Above the plan's current

The figures below are from `make op` at tt on 2026-12-24 (schematic).

- The buffer takes 5.4 mA at tt against a plan of 4.5 mA. The mirror of B4 runs M4 at 0.62 V, well above the Vgs of its diode, so it copies high at 0.13 um. We keep it, because the buffer sets compression in both modes, and the total supply current of 11.6 mA stays within the 14 mA of the specification. Cutting M4 to 4.5 mA would lower the clipping level, and with it compression, by about 1.6 dB.
- The saturation voltage of M4 is 0.14 V at tt, above the 0.12 V of the plan. M4 keeps 0.62 V across it at tt, so it stays in saturation. The crossing runs at low supply will show whether that holds with the full output swing.
