# Switched MOS-capacitor band units could not reach the range with junction areas

Every device now carries its junction areas, and the switch node of a MOS-capacitor unit then holds the capacitor's own source and drain diffusion. An AC run of one lvt device at tt gave 67 aF a fin of gate capacitance with the channel inverted (gate at 0.7 V, source and drain grounded) and 22.6 aF with the source and drain at vdd. Each side's diffusion and overlap add about 37 aF a fin to the switch node, so the off unit's overlap in series with that node still leaves about 16 aF a fin on the ring node, and the on unit is inverted only over the upper part of the swing.

Two rings with their loads at tt and `vctrl` at mid-rail tried the unit with a 2 MΩ hold resistor (ring runs at codes 0 and 127, schematic):

| Unit a code | Switch a code | Code 0 | Code 127 | Unit on to off |
|---|---|---|---|---|
| 2 fins lvt | 0.5 fin | 14.72 GHz | 12.25 GHz | 1.72 |
| 6 fins slvt | 1 fin | 8.91 GHz | 6.24 GHz | 1.75 |

The ratio is the band's share of 1/f at code 127 over its share at code 0, against the bare ring's 20.5 GHz. The range needs about 3.3 to 1 in frequency at every corner, because the corners spread the ring by 1.9 to 1 at a fixed code, so no MOS unit size reaches it.

The unit is now an ideal capacitor behind the same NMOS switch, as the specification allows, with 8 to 15 to 1 between on and off. The README says so.
