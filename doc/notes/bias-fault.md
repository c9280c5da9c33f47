# Planted bias fault

The planted bias slip gives the buffer's copy of the pMOS mirror (xpbuffer) the 120 um width of the one-unit copy (xpcascode), in place of 480 um, with its 96 fingers kept. The layout script reads the width from the schematic, so the GDS carries the same slip. It must be caught by row iip3_hg through the model bench, while the faulted copy still completes.

The faulted column comes from a patched copy of the project, the other from the project itself, both from the model bench at tt on the extracted core (`signoff sim signoff/lna.toml model --corner tt`, with four ngspice runs at once, 2026-12-24).

| Figure | Faulted | Unfaulted |
|---|---|---|
| IIP3 in high gain, model | -16.65 dBm | -6.96 dBm |
| IIP3 in low gain, model | -6.10 dBm | +2.37 dBm |
| S21 in high gain at 2 GHz | 14.61 dB | 16.24 dB |
| Cubic check, high and low gain | 1.45 %, 1.48 % | 0.73 %, 0.90 % |

The operating-point bench on the patched schematic at tt (`make op`) reads 1.85 mA in the follower against 5.43 mA.

## Two slips that did not serve

- **Half the fingers (48).** The layout script accepts 48 fingers, four PCells of 12, but the Metal3 that joins the copy's drain plate to B4 sits at a fixed place at the end of a 24-finger column. The shorter column does not reach it, so the extracted B4 lost its feed and the high-gain S21 at 2 GHz read 3.2 dB at tt. That is an open in the layout, not the bias slip wanted. Any change of finger count in the mirror bank must be checked on the extracted netlist, since the script raises no error for it.
- **Half the width (240 um).** The model's high-gain intercept fell to -11.75 dBm at tt on the extracted core, 0.25 dB above the row, so the slip would pass at tt. Halving the copy puts about 3.0 mA in the follower on the schematic (operating-point bench with 48 fingers), not the 2.7 mA of an exact half, because M4 sits at a higher Vds than its diode.
