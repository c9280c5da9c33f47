.subckt bias IBIAS G1 G2 B4 EN EN_B VDD VSS

* REFERENCE MIRROR, ONE TO FOUR
* The long input device sets the spread of every current below it.
xmreference IBIAS reference VSS VSS sg13_lv_nmos w=10u l=4u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u                ; 50 uA at Vgs near 0.55 V, close to the Vds of its output
xmmultiply mirror reference VSS VSS sg13_lv_nmos w=40u l=4u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u                ; four units, 200 uA
* IBIAS reaches no gate, and the diffusions of the gate switch and xoffreference protect the mirror gates.

* POWER-DOWN
* The gate switch carries no DC current, so the mirror ratio keeps the drain of xmreference as
* its only reference. Off, the mirror gates sit at VSS and the pin sinks nothing.
xnreference IBIAS EN reference VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; gate switch, nMOS half
xpreference IBIAS EN_B reference VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; pMOS half, since 0.55 V leaves the nMOS little overdrive at ss_cold
xoffreference reference EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffmirror mirror EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                ; lifts the 33 pF of the pMOS mirror gate within 0.1 us
xoffreplica replica EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; the M1 gate follows through xrfeed1
xofflevel cascode_level EN_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; the M2 gate follows through xrfeed2
xoffbuffer B4 EN_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; empties the 8.4 pF bypass of B4

* PMOS MIRROR
xpdiode mirror mirror VDD VDD sg13_lv_pmos w=480u l=3u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u              ; 200 uA, long for output resistance, wide for low Vdsat
xpreplica replica mirror VDD VDD sg13_lv_pmos w=480u l=3u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u              ; 200 uA into the replica
xpbuffer B4 mirror VDD VDD sg13_lv_pmos w=480u l=3u ng=96
+ as=92.7p ad=91.2p ps=527.1u pd=516.5u              ; 200 uA into B4 down to 0.23 V across it
xpcascode cascode_level mirror VDD VDD sg13_lv_pmos w=120u l=3u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u              ; one unit, 50 uA

* CASCODED REPLICA
* Four fingers of M1 and M2 at the core's current density, so the replica gate is the M1 gate level.
xm2replica replica cascode_level replica_middle VSS sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u              ; 4 of the 116 fingers of M2
xm1replica replica_middle replica replica_source VSS sg13_lv_nmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u              ; 4 of the 116 fingers of M1
* Off dummy fingers at both ends of each replica device, so its four fingers match the inner fingers of M1 and M2
xm2replica_dummy1 replica_middle replica_middle replica_middle VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2replica_dummy2 replica_middle replica_middle replica_middle VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm1replica_dummy1 replica_source replica_source replica_source VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm1replica_dummy2 replica_source replica_source replica_source VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrreplica replica_source VSS VSS rsil w=4u l=18u b=0 ; 33.5 ohm, 29 times the 1.13 ohm of Ls

* M2 GATE LEVEL
* The level device stands on a long diode, so the M2 source and the Vds of M1 follow the stack.
xmlevel cascode_level cascode_level stack VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u              ; one M2 finger at core density
xmstack stack stack VSS VSS sg13_lv_nmos w=30u l=1u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u                ; near 0.33 V at 50 uA

* FEEDS
* The feed and Cb set the wake-up. 15.7 kohm took 0.97 us at ff_cold to bring the core current within
* 5 %, and 10.5 kohm adds 0.04 dB to the noise figure at ss_hot.
xrfeed1 replica G1 VSS rhigh w=1u l=7u b=0          ; 10.5 kohm, 0.66 us at ff_cold
xrfeed2 cascode_level G2 VSS rhigh w=1u l=8u b=0     ; 12 kohm, with the M2 bypass filters the level noise

.ends bias
