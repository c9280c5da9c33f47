# Bias replica and its start-up

The cascoded replica sets the current of M1 and M2. Five faults were found on the way to a core current within 5 % of 6 mA at every corner.

- **Mirror Vds error.** A diode-connected reference mirrored into the replica ran at a different Vds from its copy, so the replica current, and the core current with it, was off. The reference now enters the replica drain directly, and the replica gate drives G1 through the feed, so no mirror stands between IBIAS and M1.
- **Replica-to-core offset.** A replica that was not a whole number of M1 fingers left an offset between its current density and the core's. M1 and M2 are now 116 fingers of the replica's 6 um finger, and the replica source resistor is 116 times the DC resistance of Ls.
- **Zero-current state.** The M2 gate level and the pMOS mirror hold each other up, so both can rest at zero current. A 30 kohm rhigh from VDD into NG2 removes that state and costs about 10 uA.
- **Mirror tolerance of B4.** A short pMOS mirror let the buffer current follow its drain voltage. The pMOS mirror is now 120/3 um, for output resistance and a low Vdsat.
- **Gate feed at 85 C.** The first G1 feed fell below 10 kohm at res bcs and 85 C. It is now 15.7 kohm.

The tran bench of `make corners` on 2026-12-24 reads 5.72 to 6.15 mA of core current over the five corners (schematic).
