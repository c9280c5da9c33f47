.subckt bias IBIAS G1 G2 B4 VDD VSS

* CASCODED REPLICA
* The reference enters the replica drain, so the M1 gate level needs no mirror of its own.
XM2R IBIAS NG2 Y VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; one finger of M2, 1/116
XM1R Y IBIAS SR VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; one finger of M1, 1/116
XRS SR VSS VSS rsil w=1u l=18u b=0                   ; 134 ohm, 116 times the 1.13 ohm DC resistance of Ls

* REPLICA COPY
XM2C NP NG2 YC VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; same as XM2R
XM1C YC IBIAS SC VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; same as XM1R
XRSC SC VSS VSS rsil w=1u l=18u b=0                  ; same as XRS

* PMOS MIRROR
XP0 NP NP VDD VDD sg13_lv_pmos w=120u l=3u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u              ; long for output resistance, wide for low Vdsat
XP2 B4 NP VDD VDD sg13_lv_pmos w=120u l=3u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u              ; 50 uA into B4 down to 0.23 V across it
XP3 NG2 NP VDD VDD sg13_lv_pmos w=120u l=3u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u              ; same as XP0

* M2 GATE LEVEL
* MT stands on a long diode, so the M2 source and the Vds of M1 follow the MC level.
XMT NG2 NG2 NC VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; one M2 finger at core density
XMC NC NC VSS VSS sg13_lv_nmos w=30u l=1u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u                ; near 0.33 V at 50 uA

* START-UP
* The G2 level and the mirror hold each other up, so a trickle into NG2 removes the zero-current state.
XRST VDD NG2 VSS rhigh w=0.5u l=9u b=0               ; 30 kohm, brings NG2 up within a few ns

* FEEDS
XRG1 IBIAS G1 VSS rhigh w=1u l=10.5u b=0             ; 15.7 kohm, above 10 kohm at res bcs and 85 C
XRG2 NG2 G2 VSS rhigh w=1u l=8u b=0                  ; 12 kohm, with the M2 bypass filters the level noise

.ends bias
