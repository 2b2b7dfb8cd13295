# Finder run at ff stopped within 0.5 ns

At ff and ratio 14 the finder run stopped with "timestep too small" between 60 and 160 ps after t = 0 at a step of 2.9 ps (100 steps of a 3.5 GHz cycle), and at 485 ps at 2.2 ps (finder bench, schematic). The same deck with the logic replaced by fixed sources stopped on `ref_in` at 20 ps at 2.9 ps and ran through its first 0.6 ns at 1.4 ps, so the step is too long for the core's start at the fast corner. The cause inside the core is not found, and the fix to try is a finer step at ff (1.1 ps, 200 steps of a 4.5 GHz cycle), at twice the CPU. The dac_bridge also drives every output at 0 V until the d_cosim output delay has passed, whatever its `out_undef`, which let the preset fall for about 50 ps at t = 0, so the outputs that reset high (`preset`, `tdc_en`, `cnt_en`) now leave the wrapper inverted and pass one kit inverter.
