.include lna_core.spice
.include inductor.spice

* Every supply pin on the one ideal VDD. The package bench wires the pins one by one.
.subckt lna RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VSS
xlg RF_IN G lumped_inductor l=6.7n
xls S VSS lumped_inductor l=0.9n
xld VDD D lumped_inductor l=2.8n
xcore G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VDD VDD VSS lna_core
.ends lna
