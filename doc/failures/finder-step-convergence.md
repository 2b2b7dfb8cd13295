# Finder frequency not converged at 100 steps a ring cycle

On the finder core at tt and ratio 16 the ring at band 0 ran at 6.71024 GHz with 100 steps of a 4.5 GHz cycle (2.22 ps) and at 6.71555 GHz with 200 (1.11 ps), 0.079% apart over 39 periods from 2 ns, against the plan's 0.05% (finder bench's short run to 8 ns, `--until 8`, schematic). At 50 steps (4.44 ps) the run stopped with "timestep too small" at 78 ps, so the check of 50 against 200 steps cannot be made on this deck. Band 0 is the fastest ring that the finder meets, about 67 steps a cycle at 2.22 ps at tt and 47.6 at ff.

The step now follows band 0 at the corner: a probe of the held core at band 0 measures the ring, and the run takes 100 steps of that cycle. At ratio 14 and 100 against 200 steps of band 0, the ring ran 6.71419 against 6.71640 GHz at tt (1.49 and 0.745 ps) and 9.46291 against 9.46612 GHz at ff (1.058 and 0.529 ps), 0.033% and 0.034% apart over the same window (finder deck cut at 8 ns, and the whole run at 100 steps at ff, schematic). The cost is CPU (failure note "Finder runs over the 10-minute CPU aim").
