# Behavioural settling run stopped at 50 steps a ring cycle

The held runs of the behavioural core (sampler, pulse generator, pump, filter, comparator, drift-step source, bias, taps and output buffer on transistors) stopped with "timestep too small" at 50 steps a ring cycle (5 ps) within 1.7 ns, at the first reference edge, and at 60 steps (4 ps) at 3.2 ns, each time on a node of the taps or the control inputs, and again at the comparator's clock edge with a 1 ps first step (held run at tt, schematic). Gear integration and `xmu` 0.49 stopped earlier. The recorded ring waveforms are not the cause: sine sources in their place stopped the same way, and a Fourier series in place of the piecewise-linear table stopped at the comparator's clock edge.

At 75 steps (3.33 ps) the same run finished, in 19 CPU seconds against 26 at 100 steps, so the settling run and its held runs take 75 steps a ring cycle.
