# ngspice traps met in the benches

- **rfmode=1 on a wide device.** The RF form of sg13_lv_nmos sets rgo to 40 ohm in the kit's parameter library, and it does not fall with the 116 fingers of M1. An AC run of M1 alone at tt (schematic, 2026-12-24) reads 40.7 ohm in series with the gate at 2 GHz with rfmode=1, against 0.14 ohm with rfmode=0. It cost gain and noise. The cascode uses rfmode 0, and the gate resistance will come from extraction.
- **No pi in parameter expressions.** ngspice rejects pi in a .subckt parameter, so the inductor model spells out the number.
- **Two ports for .sp.** An .sp analysis with one port source stops. Both benches that run it give RF_IN and RF_OUT a port.
- **alter and alterparam.** Changing a subcircuit parameter with alterparam between runs crashed ngspice 45 here. The benches change only sources with alter.
- **.meas of a parameter.** A .meas param line printed its value and then reported a failure, which voids the run. Figures that combine measurements come from a post script.
- **Temperature of the noise source.** @rsrc[temp] reads -273 before an operating point, so the noise path runs op first and only then sets dtemp. A temper expression in dtemp did not follow the corner's temperature.
- **foreach and file names.** $level.txt is read as a variable named level.txt. The compression bench builds the name with {$level} inside a quoted string.
