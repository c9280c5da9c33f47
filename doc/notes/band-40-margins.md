# Band 40 in a package, and the change back to band 1

Three cases fail in band 40 or across the band change. None of them is a row of the specification or an own row yet, and none is mended. All were read on the extracted core on 2026-12-26.

## Ground wire on VSS

`make ground-inductance` lengthens the VSS wire alone at ff_cold. Band 1 keeps mu at 1.032 or more up to 3 nH. In band 40, mu in high gain falls under 1 with any wire longer than 0.5 nH. It reads 0.972 with 0.75 nH, 0.943 with 1 nH and 0.879 with 3 nH, each near 2.68 GHz. In low gain it reads 0.998 with 1 nH. At tt, band 40 in high gain holds with 1 nH (1.014) and fails with 2 nH (0.967). That tt run was `signoff sim signoff/lna.toml package --corner tt --at lground=1n,2n`.

Cause: this is the dip near 2.67 GHz that the note on the second band names as the thinnest margin of the design (mu 1.026 with 0.5 nH). The VSS wire carries the follower's sink and the bias. The likely path is that more inductance there moves the follower's ground, but no run separated it.

## Reference at 55 uA

With 55 uA and 0.5 nH and 0.1 ohm on every supply and ground pin, band 40 in high gain reads mu 0.986 near 2.7 GHz at ff_cold. Band 1 reads 1.031 there, and both bands read 1.043 at tt. The package deck has its reference written in as 50 uA, so this was read on a copy of the deck that the project does not keep. K was not read.

Cause: the same dip. The core and follower currents follow the reference, and the likely path is that the higher gm deepens the dip; no run separated it.

## Change back to band 1

The tran bench reads only the change to band 40, when BAND_HI rises. A copy of the tran deck that the project does not keep read the change back. The IP powers up with BAND_HI high and in high gain, a 2 GHz tone at -40 dBm runs, and BAND_HI falls at 20 ns. Settling to within 5 % took 3.75 ns at tt and ss_hot and 3.25 ns at ff_cold. The change to band 40 takes 2.55, 3.40 and 1.91 ns at those corners. RF_OUT peaked at 51 to 127 mV just after the change, against a tone of 16 to 18 mV.

Cause: while the switch is open, the plate of xcband rests at VDD_TANK through its hold resistor. The closing switch pulls the plate to VSS, and that charge step rings the tank.

## Fix

None yet. The documents state each case as failing.

The following were considered and not run:
- Own rows for the package with a longer ground wire and with the reference at 55 uA. These need a reference parameter in benches/package.sp, as benches/sp.sp has.
- A falling-edge read in the tran bench.
- For the stability, more damping of band 40, for example a smaller Rd, at the cost of its gain.
- For the burst, a hold level for the open plate nearer to VSS.
