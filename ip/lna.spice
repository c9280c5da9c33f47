.include lna_core.spice
.include inductor.spice

* Every supply pin on the one ideal VDD. The package bench wires the pins one by one.
.subckt lna RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VSS
xlg RF_IN G lumped_inductor l=5.4n  ; centres the input match of the extracted core between the bands
xls S VSS lumped_inductor l=0.9n
xld VDD D lumped_inductor l=2.8n   ; band 40 with no fixed tank capacitor, band 1 with the band capacitor
xcore G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VDD VDD VSS lna_core
.ends lna
