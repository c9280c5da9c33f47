.subckt cascode G S D G1 G2 VSS

* INPUT DEVICE
xcb G G1 cap_cmim w=75u l=75u                        ; 8.4 pF, largest single plate
xm1 middle G1 S VSS sg13_lv_nmos w=696u l=0.13u ng=116
+ as=134p ad=132.2p ps=752.68u pd=740.08u            ; 116 replica fingers, a low input Q so that one match spans both bands

* CASCODE
xm2 D G2 middle VSS sg13_lv_nmos w=696u l=0.13u ng=116
+ as=134p ad=132.2p ps=752.68u pd=740.08u            ; same fingers as M1, Miller factor near 2
xcg2 G2 VSS cap_cmim w=50u l=50u                     ; 3.8 pF, holds the gate of M2 at AC ground

.ends cascode
