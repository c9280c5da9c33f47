# Model clamp and the printed parameters

## Failure

The datasheet printed model parameters that the model refused. model/lna.sv, compiled with `iverilog -g2012` with the values of the datasheet's model-parameters table as printed, stopped at time 0 with $fatal at tt, ss_hot and ss_hot_rhigh (CLAMP_LG_V above the turning point of the low-gain cubic) and at ff_cold (CLAMP_HG_V, high gain). Only ss_cold ran. The instance block, printed to six digits, failed the same way at tt: CLAMP_LG_V 0.225369 against a turning point of 0.2253686 from GAIN_LG 1.59975 and CUBIC_LG -10.4989.

The model bench's own runs passed because it writes its fit at full precision and runs the model on that file. No test ran the model with the values that a reader of the datasheet has.

## Cause

The bench set each compressive clamp exactly at the turning point sqrt(GAIN / (-3 CUBIC)). The model refuses a clamp more than 1e-6 above that point, and the datasheet generator rounds each value to nearest. Any rounding that lifted the clamp or lowered GAIN or |CUBIC| put the printed clamp above the printed turning point.

## Fix

- The bench sets each compressive clamp 0.2 % under its turning point (CLAMP_MARGIN in measure/model_bench.py). Rounding to four significant digits moves each value by up to 5e-4 of itself, so a printed set needs 1e-3, and 0.2 % gives twice that. The output at the clamp falls by 6e-6 of itself. The tones of the IIP3, S21 and compression runs peak under the clamp, so those figures do not move.
- The datasheet generator checks every set that it prints, at the digits printed, with the model's own parameter check, and fails on a set the model would refuse.
- tests/test_published_model.py compiles and runs model/lna.sv in Icarus with each set as the datasheet prints it (the table at five corners and the instance block) and holds each mode's gain to the printed GAIN. It failed at tt, ss_hot, ss_hot_rhigh, ff_cold and on the instance block before the fix.
- `make datasheet-model` refills the two model blocks from the runs of `make model`.

## Runs

`make model` (the model bench at the five corners on the extracted core, 2026-12-26) gave the same IIP3 and S21 figures to 0.01 dB as the CI run of 0ca824b: IIP3 -7.88 dBm in high gain and +0.43 dBm in low gain at worst (ss_hot_rhigh), and S21 within 0.006 dB of the transistors at 2 GHz. strong_rise_hg and strong_rise_lg read 2.98 dB at every corner, as before. With the clamp at 1e-3 under the turning point, the fixed-seed sweep of tests/test_model_bench.py (400 gain and cubic pairs over four decades) still passed, and with 5e-4 it failed.
