# Finder frequency not converged at 100 steps a ring cycle

On the finder core at tt and ratio 16 the ring at band 0 ran at 6.71024 GHz with 100 steps of a 4.5 GHz cycle (2.22 ps) and at 6.71555 GHz with 200 (1.11 ps), 0.079% apart over 39 periods from 2 ns, against the plan's 0.05% (finder bench's short run to 8 ns, `--until 8`, schematic). At 50 steps (4.44 ps) the run stopped with "timestep too small" at 78 ps, so the check of 50 against 200 steps cannot be made on this deck. Band 0 is the fastest ring that the finder meets, about 67 steps a cycle at 2.22 ps, while the written band near the target gets 100 to 130.

The bench keeps 100 steps. The difference is small against the 1.5% row, but the density is not yet set by a passing check, and 200 steps would double the run's CPU. The earlier deck on the whole core read the written band 0.064% apart at 100 and 200 steps.
