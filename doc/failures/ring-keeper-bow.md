# Ring period bowed against band code

With keepers at 0.8 of the stage inverter (52 fins), the period step of one code grew by 9% from code 0 to code 127 at tt, which bowed the period 0.8% away from the straight line through the end codes, twice the 0.4% that the finder budget allows for the shape of W(code). A strong keeper fights each edge for longer as the band slows it. The keepers were cut to 24 fins and a fixed 6 fF on each node restored the period at code 0, so the step now grows by 4% in the ring probe at tt, and the oscillator bench at tt shows a bow of 0.49%.
