.subckt decoupling VDD VDD_BUF VSS

* CORE SUPPLY
* pMOS gates leak about a fifth of what nMOS gates do. The channel is kept at 1 um because
* its distributed resistance, which the quasi-static model leaves out, grows with L squared.
xcvdd VDD damp VDD VDD sg13_lv_pmos w=1640u l=1u ng=82
+ as=319.2p ad=311.6p ps=1711.92u pd=1671.16u            ; 20 pF at 12.2 fF/um2
xrvdd damp VSS VSS rsil w=10u l=2u b=0                ; 2.3 ohm, Q near 3 with the VDD and VSS wires

* FOLLOWER SUPPLY
xcbuf VDD_BUF damp_buf VDD_BUF VDD_BUF sg13_lv_pmos w=3280u l=1u ng=164
+ as=630.8p ad=623.2p ps=3383.08u pd=3342.32u            ; 40 pF, returns the follower's drain current on the die
xrbuf damp_buf VSS VSS rsil w=8u l=2u b=0             ; 2.9 ohm, Q near 1.6

.ends decoupling
