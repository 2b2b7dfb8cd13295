# Finder run at ff stopped within 0.2 ns

At ff and ratio 14 the finder run stopped with "timestep too small" between 60 and 160 ps after t = 0 (finder bench, schematic, 100 steps of a 3.5 GHz cycle, 2.9 ps). The same deck with the logic replaced by fixed sources stopped on `ref_in` at 20 ps, and ran through at a step of 2.2 ps or 1.4 ps, so the step was too long for the core's start at the fast corner. The step is now 100 steps of the fastest target's cycle (2.2 ps) at every ratio. The dac_bridge also drives every output at 0 V until the d_cosim output delay has passed, whatever its `out_undef`, which let the preset fall for about 50 ps at t = 0, so the outputs that reset high (`preset`, `tdc_en`, `cnt_en`) now leave the wrapper inverted and pass one kit inverter.
