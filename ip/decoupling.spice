.subckt decoupling VDD VDD_BUF VSS

* CORE SUPPLY
* pMOS gates leak about a fifth of what nMOS gates do, and short channels keep the
* distributed channel resistance of the array well under the damping resistor.
xcvdd VDD damp VDD VDD sg13_lv_pmos w=1640u l=2u ng=82
+ as=319.2p ad=311.6p ps=1711.9u pd=1671.2u              ; 40 pF at 12.2 fF/um2
xrvdd damp VSS VSS rsil w=20u l=2u b=0                ; near 1 ohm, holds the supply loop's Q near 3

* FOLLOWER SUPPLY
xcbuf VDD_BUF damp_buf VDD_BUF VDD_BUF sg13_lv_pmos w=1640u l=2u ng=82
+ as=319.2p ad=311.6p ps=1711.9u pd=1671.2u              ; 40 pF, returns the follower's drain current on the die
xrbuf damp_buf VSS VSS rsil w=20u l=2u b=0

.ends decoupling
