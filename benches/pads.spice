xesd_in_vdd VDD RF_IN 0 diodevdd_2kv
xesd_in_vss VDD RF_IN 0 diodevss_2kv
xesd_out_vdd VDD RF_OUT 0 diodevdd_2kv
xesd_out_vss VDD RF_OUT 0 diodevss_2kv
