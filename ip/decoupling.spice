.subckt decoupling VDD VDD_BUF VSS

* CORE SUPPLY
* pMOS gates leak about a fifth of what nMOS gates do. The channel is kept at 1 um because
* its distributed resistance, which the quasi-static model leaves out, grows with L squared.
xcvdd VDD damp VDD VDD sg13_lv_pmos w=1640u l=1u ng=82
+ as=319.2p ad=311.6p ps=1711.92u pd=1671.16u            ; 20 pF at 12.2 fF/um2
xrvdd damp VSS VSS rsil w=10u l=2u b=0                ; 2.3 ohm, Q near 3 with the VDD and VSS wires

* FOLLOWER SUPPLY
* 40 pF in all, which returns the follower's drain current on the die, drawn in two parts so that
* it fills empty corners of the cell: 32 pF in 20 um fingers left of the bias corridor, and 8.8 pF
* in one row of 36 um fingers in the gap above the gain switch. Gate poly of a 36 um finger fed from
* one end adds about 5 ohm in series with that row, which damps it further.
xcbuf_left VDD_BUF damp_buf VDD_BUF VDD_BUF sg13_lv_pmos w=2560u l=1u ng=128
+ as=494p ad=486.4p ps=2649.4u pd=2608.64u               ; 31.2 pF in 64 two-finger units
xcbuf_centre VDD_BUF damp_buf VDD_BUF VDD_BUF sg13_lv_pmos w=720u l=1u ng=20
+ as=150.48p ad=136.8p ps=800.36u pd=727.6u              ; 8.8 pF in 10 two-finger units
xrbuf damp_buf VSS VSS rsil w=8u l=2u b=0             ; 2.9 ohm, Q near 1.6

.ends decoupling
