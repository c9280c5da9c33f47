.subckt buffer D RF_OUT B4 VDD_BUF VSS

* FOLLOWER
xm3 VDD_BUF D follower VSS sg13_lv_nmos w=700u l=0.13u ng=140
+ as=134.5p ad=133p ps=763.8u pd=753.2u  ; gm near 70 mS for a gain near 0.63 into 50 ohm, Vgs 0.61 V at ss_cold
* The follower gate hangs on the D pin; the drain diffusion of M2 on D is its antenna protection.

* SINK MIRROR
xmdiode B4 B4 VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; eight fingers at 25 uA each, so its mismatch spreads the sink by half as much as two
xmdiode_dummy1 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; off dummy fingers at both ends of the diode, so its end fingers match the inner ones
xmdiode_dummy2 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm4 follower B4 VSS VSS sg13_lv_nmos w=1080u l=0.13u ng=180
+ as=207p ad=205.2p ps=1161u pd=1148u  ; 22.5 times the diode, wide fingers for Vdsat 0.11 V at ss_cold

* MIRROR GATE BYPASS
* Without it the output swing reaches B4 through the Cgd of M4 and the sink loads the output,
* which cost a third of the gain. The bypass is charged by the 200 uA of the diode alone,
* so the buffer takes some tens of ns to bias up after the supply ramp.
xcbias B4 VSS cap_cmim w=75u l=75u  ; 8.4 pF, about 5 times Cgs plus Cgd of M4

* OUTPUT COUPLING
xcout1 RF_OUT follower cap_cmim w=60u l=60u  ; two plates of 5.4 pF, because a side stops at 75 um
xcout2 RF_OUT follower cap_cmim w=60u l=60u

.ends buffer
