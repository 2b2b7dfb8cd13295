# Preset switches leaked more than the pump can correct

The first preset had a pass device of 200 fins on each of vctrl and zero to reach a Thevenin resistance under 400 ohm at mid-rail. With preset low, the static bench at tt drew 0.52 nA out of each node at 75% of vdd, mostly gate tunnelling in the off pass devices, while the pump at the nominal code moves at most 1.5 fC a reference cycle (0.37 nA on average). Only zero is now driven, through 32 fins, and vctrl follows through the filter resistor. The leakage into the filter is now at most 103 pA at tt and 165 pA at ff over 25 to 75% of vdd, but the preset's Thevenin resistance rose to 0.6 to 1.3 kohm, so the 400 ohm target is not met.
