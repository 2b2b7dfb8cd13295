# Finder decks with a larger step stopped at their start

Three attempts to let the finder's runs take longer steps stopped with "timestep too small" on the reference input, whose 50 ohm source into a few fF rings under the trapezoidal rule (finder deck at tt, schematic). With the maximum step at 6 ps, so that truncation error alone would set the step, the run stopped at 42 ps. The band-0 probe, which has no logic and no reference edges, stopped at 4.44 ps a step. The power-up at a 20 ps maximum step stopped at 0.67 ns, and ran through with `xmu` at 0.49 in 23 CPU seconds against 86 s at 5 ps, but ended up to 12.5 mV away on 145 floating nodes of the counter's snapshot latches.

A finder run at tt and ratio 14 from that power-up read the same counts, band and band error (-0.40670%) as the `signoff sim` run from the 5 ps power-up, but the same power-up at ff stopped on the reference input at 0.68 ns with `xmu` in place. The probe keeps a 2.22 ps step, the finder run takes its step from the probe, and the power-up keeps its 5 ps step.
