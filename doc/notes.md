# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from the schematic with wire-load estimates, run through `signoff sim` at the corner named.

## Core and tank

- **Tail off after a `uic` start.** A first core run with `uic` started every node at 0 V except the tank, so filt and the tail current were zero and nothing oscillated. Benches start from the operating point with `.ic` on the tank instead.
- **Bands barely overlapped.** With vvar lowered to 0.75 V the varactor of 140 um swung each band by only 150 MHz, and adjacent bands overlapped by 14 to 21 MHz at tt. The varactor was widened to 200 um and the band unit trimmed to 0.42 pF, which gives overlaps of 87 to 97 MHz at tt over 2.23 to 2.81 GHz.

## Bias and fast charge

- **PMOS mirror without headroom.** Mirror units of 4u x 1u ran at about 0.56 V of overdrive, which leaves no room at 1.08 V for a leg into tdiode or vvar. The unit is now 20u x 0.5u, about 0.2 V of overdrive.
- **vvar too high for its mirror.** At 0.9 V the vvar leg had 0.18 V across its PMOS at 1.08 V. vvar is now 0.75 V (10 uA into 75 kOhm), and the varactor transition moved down to match.
- **Varactor channels not restored at wake-up.** The 10 uA vvar leg had to charge both channels (about 5 pF each) through the bypass switches and reached only 0.15 V after 800 ns. A boosted copy of vvar, 20 times the current into a twentieth of the resistance, now charges the channels during the fast-charge pulse.
- **vvar pulled down when the boost opened.** Switching a boost resistor onto vvar itself made vvar drop by about 0.1 V when its NMOS switch opened, because the resistor's own capacitance had to be charged from vvar. The boost now drives a node of its own (vvar_boost), and vvar is never switched.
- **Bypass switch loading the tank.** A bare 10 um PMOS bypass loaded each tank node through the coupling capacitor, so the amplitude jumped by 13% when the fast-charge pulse ended, and its unequal conduction over the channel swing left the channel mean 90 mV low. A 5 kOhm rhigh in series with a smaller switch keeps the loading near 2% and the switch's nonlinearity out of the channel bias.
