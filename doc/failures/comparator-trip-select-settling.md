# Window comparator trip select slow to settle

While `trip_low` is high, the upper comparator reads the 30% tap through a switch onto its reference gate, so that one comparator reads both trip points of the fine-gain measure. With the comparator's 20 fF reference capacitor on the gate, as before, the gate has to move by 280 mV through the ladder's 84 kΩ at the tap, a time constant of about 1.8 ns. Read just before each clock edge at the 4 ns reference period, the reference is still 52.9 mV above its final value one cycle after `trip_low` rises, 16.0 mV after two cycles and 4.8 mV after three, and 51.4, 9.1 and 1.7 mV below it after `trip_low` falls. The charge moves the 30% and 25% taps as well, and the lower comparator's 25% reference is 50.8 mV high one cycle after the rise, so that comparator reads a wrong reference over the same cycles (settling run of the comparator block bench at tt, schematic).

Two arrangements that settle within a cycle were tried. With the 20 fF moved behind the switch onto the window taps, and a second 20 fF on the 30% tap, the reference came within 1 mV one cycle after either edge of `trip_low`. The gate then took the comparator's kick alone through the switch's resistance, and the 75% threshold moved from +6.6 mV to below −77 mV (nominal run of the comparator mismatch deck at tt). A matching switch in front of the upper comparator's sense gate brought the thresholds back to +9.3 mV at 75%, +9.6 mV at 70% and −11.6 mV at 30%, but it parted the two comparators' sense gates, whose opposite kicks had cancelled on the shared input. The kick onto `vctrl` grew from 0.014 to 0.044 fC and its ripple from 62 to 197 µV (comparator block bench at tt).

The capacitor therefore stays on the gate, the two new switches have 2 fins, and the reference takes three reference cycles at tt and five at ss, where the ladder and capacitor are 1.2 and 1.15 times nominal, to come within a few millivolts after `trip_low` changes, against the one cycle asked for. The logic must not act on either comparator output for five cycles after it changes `trip_low`. A transfer capacitor precharged to ground or to the supply and shared onto the gate at each edge of `trip_low` would bring the reference within a few millivolts in a fraction of a cycle without a faster ladder, and has not been built.
