* lna_core, extracted by Magic
.subckt lna_core G D GAIN_HI VDD VSS
Cw0 D VSS 3.7e-14
Cw1 xswitch_branch VDD 1.2e-15
X0 xswitch_gain_lo GAIN_HI VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 xswitch_switch_gate xswitch_gain_lo VDD VDD sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
X2 xswitch_branch xswitch_switch_gate VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 D G xstage_mid VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X4 VDD xswitch_switch_gate xswitch_branch VDD sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 xswitch_branch D VSS rsil l=21.5u w=4u
Rfloat0 net_84_9 0 1e15
.ends lna_core
