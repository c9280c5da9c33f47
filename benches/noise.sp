* LNA noise figure in high gain
.include ../ip/lna.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IBIAS 50u
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k

* PADS
xesd_in_vdd VDD RF_IN 0 diodevdd_2kv
xesd_in_vss VDD RF_IN 0 diodevss_2kv
xesd_out_vdd VDD RF_OUT 0 diodevdd_2kv
xesd_out_vss VDD RF_OUT 0 diodevss_2kv

xdut RF_IN RF_OUT GAIN_HI IBIAS VDD 0 lna

.include noise_path.spice
