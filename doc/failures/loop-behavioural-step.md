# Behavioural settling run stopped below 100 steps a ring cycle

The held runs of the behavioural core (sampler, pulse generator, pump, filter, comparator, drift-step source, bias, taps and output buffer on transistors) stopped with "timestep too small" at 50 steps a ring cycle (5 ps) within 1.7 ns at tt, at the first reference edge, and at 60 steps (4 ps) at 3.2 ns, each time on a node of the taps or the control inputs, and again at the comparator's clock edge with a 1 ps first step (held runs at tt, schematic). Gear integration and `xmu` 0.49 stopped earlier. The recorded ring waveforms are not the cause: sine sources in their place stopped the same way, and a Fourier series in place of the piecewise-linear table stopped at the comparator's clock edge.

At 75 steps (3.33 ps) the runs finished at tt and ss, but at ff every held run stopped at 0.47 ns on `tdc6`, before the first reference edge. At 100 steps (2.5 ps) the ff run finished in 24 CPU seconds, against 33 at 150 steps, so the settling run and its held runs take 100 steps a ring cycle.
