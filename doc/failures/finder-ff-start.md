# Finder run at ff stopped within 0.5 ns

At ff and ratio 14 the finder run stopped with "timestep too small" at 0.26 ns, on the finder core at a 2.2 ps step (finder bench, schematic). The same deck with fixed sources in place of the logic and its bridges ran through, but stopped on `ref_in` at 0.27 ns once its `trtol` was set to 1, the value that ngspice forces whenever XSPICE devices are present. `ref_in` is driven from 50 ohm into a few fF and settles within 0.1 ps, so at a 2.2 ps step the trapezoidal rule leaves a step-to-step ringing on it that is almost undamped. The run started with `uic`, and the kit's devices have inner nodes that `.ic` cannot reach, so they sat at 0 V at t = 0 and kicked every node, `ref_in` included.

The run now starts from an operating point held at the power-up's levels rather than with `uic`, and takes `xmu` = 0.49, which damps the ringing. With the operating-point start alone the deck without XSPICE still stopped on `ref_in` at 0.39 ns, and with `xmu` added it ran through 2.4 ns with no rejected step.

A 4.4 ps step (50 steps of a 4.5 GHz cycle) still stops at ff within 16 ps with the logic in d_cosim, with or without these changes, so the step stays at 100 steps a cycle.

The dac_bridge also drives every output at 0 V until the d_cosim output delay has passed, whatever its `out_undef`, which let the preset fall for about 50 ps at t = 0, so the outputs that reset high (`preset`, `tdc_en`, `cnt_en`) leave the wrapper inverted and pass one kit inverter.
