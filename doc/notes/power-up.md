# Bias settling after power-up

The figures here are from the tran bench at tt on 2026-12-24 (schematic). The bench first put the tone at 900 ns. The core current was then still rising by about 1 % every 50 ns, because the M1 gate feed (15.7 kohm) charges Cb and the gate capacitance of M1 with a time constant near 150 ns, after a start-up of about 100 ns.

The tone now starts at 1.5 us and the mode change comes at 1.6 us. Between 1.4 and 1.5 us the supply current moves by less than 0.03 %. The tran measurement fails when the supply current moves by more than 1 % across its idle window.

The core current was first read in Ld. Rd lies across Ld, so it carries about 1.6 % of the DC and the reading was low by that much. The bench now reads the current in Ls.
