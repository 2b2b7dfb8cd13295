# Window comparator thresholds moved beyond the hysteresis under mismatch

At tt over eight fixed seeds of 15 mV threshold offset on every device, the window comparator's thresholds moved by up to 42 mV at 25 and 30% and beyond 62 mV at 70 and 75%, so three seeds left the 35 mV (5% of supply) hysteresis and the drift tracking would step on the wrong side of the window (comparator mismatch bench, schematic). Each comparator decided with a 1-fin slvt input pair and a latch of 1-fin devices. A threshold shift of the input pair or of the latch pair on its drains moves the threshold by 0.8 to 1.0 times the shift, one of the rail-side latch pair by a quarter to a third, and one of the precharge devices or output buffers by less than 0.01 (runs with one device shifted, 16-fin inputs, tt).

The offsets are now drawn with the 15 mV falling as the square root of each device's fins, and both comparators have 16-fin input pairs, 8-fin latch pairs on the input drains, 4-fin rail-side latch pairs and 8-fin tails. The `comparator_mismatch` bench (seeds 0 to 7, schematic) gives a worst move of 23.9 mV at tt, and seeds 8 to 15, which were not used for sizing, give 24.0 mV against the 35 mV hysteresis. Inputs of 32 fins moved the nominal thresholds by 22 to 40 mV with the bench's 1 ns clock, likely through kickback onto the ladder taps, so they were not kept.
