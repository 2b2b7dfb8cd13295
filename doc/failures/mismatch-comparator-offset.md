# Window comparator thresholds moved beyond the hysteresis under mismatch

At tt over eight fixed seeds of 15 mV threshold offset on every device, the window comparator's thresholds moved by up to 42 mV at 25 and 30% and beyond 62 mV at 70 and 75%, so three seeds left the 35 mV (5% of supply) hysteresis and the drift tracking would step on the wrong side of the window (comparator mismatch bench, schematic). Each comparator decides with a 1-fin slvt input pair and a cross-coupled latch of 1-fin devices, whose own offsets add directly to the input-referred offset (about 30 mV one sigma measured, against the 11.7 mV that keeps three sigma inside the hysteresis). The input pair and the latch devices are to be widened to about 8 fins each, which at area scaling brings the offset to about 11 mV one sigma and raises the kickback to under 0.01 fC a clock edge; not yet done, because the kit's delvtrand gives every device the same 15 mV whatever its size unless the per-fin sigma of the mismatch tool is used.
