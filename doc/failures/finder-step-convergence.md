# Finder frequency not converged at 100 steps a ring cycle

At tt and ratio 16 the same start read the written band 0.064% slower at 100 steps a ring cycle than at 200 (3.99435 against 3.99691 GHz over the first periods after the band settles), band 0 0.116% slower and band 127 0.028% slower, against the plan's 0.05% (finder bench, schematic). The 200-step run also stopped at 68.1 ns with "timestep too small" on the output branch of the dac_bridge, one reference falling edge after the band write, so its window was cut short. The bench keeps 100 steps, which costs about 20 CPU minutes a run; the difference is small against the 1.5% row, but the density is not yet set by a passing check.
